// Stage devices and g_arc
#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty/cell.h"
#include "model/model.h"

namespace spare {

// The driving device of each stage of an arc for one output edge, first stage first: the stages invert,
// so the last stage's output makes the table's edge and each one before it makes the other edge; a
// rising output is driven by the pfet, a falling one by the nfet. Throws when the stage count does not
// fit the arc's sense.
struct StageDevice {
    std::string flavour;
    double width = 0;
};
std::vector<StageDevice> stageDevices(const Arc& arc, bool risingOutput);

// The device models of a process, read from build/devices/PROCESS/NAME.json
class DeviceModels {
public:
    DeviceModels(std::string build, std::string process) : build_(std::move(build)), process_(std::move(process)) {}
    const DeviceModel& get(const StageDevice& device);

private:
    std::string build_, process_;
    std::map<std::string, DeviceModel> models_;
};

// g(V) of each stage device of an arc's output edge, ns/pF
std::vector<double> stageFactors(DeviceModels& models, const Arc& arc, bool risingOutput, double temperature,
                                 double v);

// g_arc(V): the sum of g over the stage devices of an arc's output edge, ns/pF
double arcFactor(DeviceModels& models, const Arc& arc, bool risingOutput, double temperature, double v);

// g_arc of a latch's setup and hold for one data edge: that of its data arc to the output edge that the data
// edge stores. g_arc of its enable's pulse width: that of the enable arc, summed over both output edges.
double constraintFactor(DeviceModels& models, const CellDescription& cell, bool dataRising, double temperature,
                        double v);
double pulseFactor(DeviceModels& models, const CellDescription& cell, double temperature, double v);

}  // namespace spare
