// Stage devices and g_arc

#include "model/arc_factor.h"

#include <filesystem>

#include "model/compact.h"

namespace fs = std::filesystem;

namespace spare {

namespace {

const Arc& latchArc(const CellDescription& cell, const std::string& from) {
    for (const auto& arc : cell.arcs)
        if (arc.related_pin == from) return arc;
    throw std::runtime_error(cell.source + ": the latch has no arc from " + from);
}

}  // namespace

double arcFactor(DeviceModels& models, const Arc& arc, bool risingOutput, double temperature, double v) {
    double sum = 0;
    for (double g : stageFactors(models, arc, risingOutput, temperature, v)) sum += g;
    return sum;
}

double constraintFactor(DeviceModels& models, const CellDescription& cell, bool dataRising, double temperature,
                        double v) {
    if (!cell.latch) throw std::runtime_error(cell.source + ": constraints need a latch");
    const Arc& data = latchArc(cell, cell.latch->data_in);
    bool risingOutput = dataRising != (data.timing_sense == "negative_unate");
    return arcFactor(models, data, risingOutput, temperature, v);
}

// Both output edges, because the written width is the wider of the two stored levels' and either may set it
double pulseFactor(DeviceModels& models, const CellDescription& cell, double temperature, double v) {
    if (!cell.latch) throw std::runtime_error(cell.source + ": a pulse width needs a latch");
    const Arc& enable = latchArc(cell, cell.latch->enable);
    return arcFactor(models, enable, true, temperature, v) + arcFactor(models, enable, false, temperature, v);
}

std::vector<StageDevice> stageDevices(const Arc& arc, bool risingOutput) {
    std::string name = "arc " + arc.related_pin + " to " + arc.pin;
    const std::vector<Stage>* chain = &arc.stages;
    if (arc.timing_sense == "non_unate") {
        // An edge arc's input edge is fixed, so each output edge takes its own chain of inverting stages
        chain = risingOutput ? &arc.rise_stages : &arc.fall_stages;
        const char* edge = risingOutput ? "rising" : "falling";
        if (chain->empty()) throw std::runtime_error(name + " names no stage to a " + std::string(edge) + " output");
        if (arc.timing_type != "rising_edge" && arc.timing_type != "falling_edge")
            throw std::runtime_error(name + " is non_unate and " + arc.timing_type +
                                     ", so no input edge fixes its chains of inverting stages");
        bool inputRising = arc.timing_type == "rising_edge";
        bool inverting = chain->size() % 2 == 1;
        if ((inputRising != risingOutput) != inverting)
            throw std::runtime_error(name + " is " + arc.timing_type + " with " + std::to_string(chain->size()) +
                                     " inverting stages to a " + edge + " output");
    } else if (arc.timing_sense == "positive_unate" || arc.timing_sense == "negative_unate") {
        if (arc.stages.empty()) throw std::runtime_error(name + " names no stage");
        bool inverting = arc.stages.size() % 2 == 1;
        if ((arc.timing_sense == "negative_unate") != inverting)
            throw std::runtime_error(name + " is " + arc.timing_sense + " with " + std::to_string(arc.stages.size()) +
                                     " inverting stages");
    } else {
        throw std::runtime_error(name + " has timing_sense '" + arc.timing_sense + "'");
    }
    std::vector<StageDevice> devices(chain->size());
    bool rising = risingOutput;
    for (size_t k = chain->size(); k-- > 0;) {
        const Stage& stage = (*chain)[k];
        devices[k] = rising ? StageDevice{stage.pfet, stage.pfet_w} : StageDevice{stage.nfet, stage.nfet_w};
        if (devices[k].flavour.empty() || !(devices[k].width > 0))
            throw std::runtime_error(name + ": stage " + stage.name +
                                     " names no " + (rising ? "pfet" : "nfet"));
        rising = !rising;
    }
    return devices;
}

const DeviceModel& DeviceModels::get(const StageDevice& device) {
    std::string name = deviceName(device.flavour, device.width);
    auto found = models_.find(name);
    if (found != models_.end()) return found->second;
    std::string path = build_ + "/devices/" + process_ + "/" + name + ".json";
    if (!fs::exists(path))
        throw std::runtime_error(path + " is missing: run spare-corner devices first, or the device's fit is not used");
    return models_[name] = readDeviceModel(path);
}

std::vector<double> stageFactors(DeviceModels& models, const Arc& arc, bool risingOutput, double temperature,
                                 double v) {
    std::vector<double> g;
    for (const auto& device : stageDevices(arc, risingOutput))
        g.push_back(delayFactorNsPerPf(models.get(device).at(temperature), v));
    return g;
}

}  // namespace spare
