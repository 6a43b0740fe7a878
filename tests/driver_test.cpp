// Recorded input edges

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <limits>

#include "characterise/driver.h"
#include "measure/stimulus.h"
#include "measure/waveform.h"
#include "scale/similarity.h"
#include "support.h"

namespace spare {
namespace {

const std::pair<double, double> kShares = {0.2, 0.8};

// A falling edge sampled every ps: a kick 10% above the starting rail, an exponential fall with a
// time constant of 100 ps, and a 0.5% ring near its end
Trace kickedFall(double vdd) {
    Trace trace;
    for (int i = 0; i <= 3000; ++i) {
        double t = i * 1e-12;
        double v = vdd;
        if (t > 100e-12 && t <= 150e-12) v = vdd * (1 + 0.1 * std::sin(M_PI * (t - 100e-12) / 50e-12));
        if (t > 150e-12) v = vdd * std::exp(-(t - 150e-12) / 100e-12);
        if (t > 600e-12 && t < 700e-12) v += 0.005 * vdd * std::sin(2 * M_PI * (t - 600e-12) / 100e-12);
        trace.time.push_back(t);
        trace.value.push_back(v);
    }
    return trace;
}

TEST(RecordedEdge, KickAndRingLeaveTimesIncreasing) {
    std::printf("recorded edge: kick, exponential fall and ring\n");
    double vdd = 0.75;
    std::vector<double> levels = recordLevels();
    auto times = recordedTimes(kickedFall(vdd), vdd, false, levels, 0, 3e-9);
    ASSERT_EQ(times.size(), levels.size());
    for (size_t i = 1; i < times.size(); ++i) EXPECT_GT(times[i], times[i - 1]) << "level " << levels[i];

    // The edge starts where the kick has come back, and each share lies on the exponential
    EXPECT_GT(times.front(), 150e-12);
    EXPECT_LT(times.front(), 151e-12);
    EXPECT_NEAR(times[12], 150e-12 + 100e-12 * std::log(2.0), 0.5e-12);  // 50%
    EXPECT_NEAR(times[6], 150e-12 + 100e-12 * std::log(1 / 0.8), 0.5e-12);  // 20%
    EXPECT_NEAR(times[18], 150e-12 + 100e-12 * std::log(1 / 0.2), 0.5e-12);  // 80%

    // The ring passes 0.99 twice; the time is the last crossing
    EXPECT_GT(times[23], 600e-12);
}

TEST(RecordedEdge, NormalizedToTheSlew) {
    std::printf("recorded edge normalized to slews at both ends of the record\n");
    double vdd = 0.75;
    std::vector<double> levels = recordLevels();
    auto times = recordedTimes(kickedFall(vdd), vdd, false, levels, 0, 3e-9);
    for (double slew : {recordSlews().front(), recordSlews().back()}) {
        auto normal = normalizedTimes(times, levels, kShares, slew);
        EXPECT_EQ(normal.front(), 0);
        EXPECT_NEAR(normal[18] - normal[6], slew, 1e-12 * slew);

        // As a lookup: an edge of this one row gives the slew between the thresholds' levels
        DriverWaveform waveform{{slew, 2 * slew}, levels, {normal, normalizedTimes(times, levels, kShares, 2 * slew)}};
        auto points = edge(waveform, slew, vdd, false, 1.0);
        Trace input;
        for (const auto& [time, volts] : points) {
            input.time.push_back(time);
            input.value.push_back(volts);
        }
        input.time.push_back(1.0 + 100 * slew);
        input.value.push_back(0);
        double first = crossing(input, 0.8 * vdd, Edge::Fall, 0, input.time.back());
        double second = crossing(input, 0.2 * vdd, Edge::Fall, 0, input.time.back());
        EXPECT_NEAR(second - first, slew, 0.01 * slew);
    }
}

TEST(RecordedEdge, BadTracesFail) {
    std::printf("recorded edge: a short swing, a missing level, a wrong direction\n");
    double vdd = 0.75;
    std::vector<double> levels = recordLevels();
    Trace flat{{0, 1e-9}, {vdd, vdd}};
    EXPECT_THROW(recordedTimes(flat, vdd, false, levels, 0, 1e-9), MeasureError);
    EXPECT_THROW(recordedTimes(kickedFall(vdd), vdd, true, levels, 0, 3e-9), MeasureError);

    // A window that ends before the edge has passed 99.9%
    EXPECT_THROW(recordedTimes(kickedFall(vdd), vdd, false, levels, 0, 0.2e-9), MeasureError);
    EXPECT_THROW(normalizedTimes({0, 1, 2}, {0, 0.5, 1}, kShares, 1.0), MeasureError);
    EXPECT_THROW(normalizedTimes({0, 2, 1}, {0, 0.2, 0.8}, kShares, 1.0), MeasureError);
}

// A 10 fF pin: its current is C dv/dt of a shaped rising edge, plus a Miller pulse of 2 fC after the
// edge has passed 80%, which the capacitance between the thresholds leaves out
TEST(RecordedEdge, TimeToAShare) {
    std::printf("time to a share of the swing on a ramp and on rows of unlike shape\n");
    DriverWaveform ramp = straightRamp(0.2, 0.8);
    EXPECT_NEAR(timeTo(ramp, 0.6, 0.95), 0.95, 1e-12);
    EXPECT_NEAR(halfTime(ramp, 0.6), 0.5, 1e-12);
    EXPECT_THROW(timeTo(ramp, 0.6, 0), MeasureError);
    EXPECT_THROW(timeTo(ramp, 0.6, 1.01), MeasureError);

    // A pulse of recorded edges is never narrower than the rise to its end and the fall to its middle
    Stimulus edges{ramp, ramp};
    EXPECT_NEAR(narrowestPulse(edges, 0.6), 1.0, 1e-12);
}

TEST(ThresholdCapacitance, HandCalculation) {
    std::printf("input capacitance between the slew thresholds against a known 10 fF pin\n");
    double vdd = 0.8, capacitance = 10e-15;
    Trace input, current;
    for (int i = 0; i <= 4000; ++i) {
        double t = i * 1e-12;
        double v = vdd * (1 - std::exp(-t / 300e-12));
        double dv = vdd / 300e-12 * std::exp(-t / 300e-12);
        double i_in = capacitance * dv;
        if (t > 800e-12 && t < 900e-12) i_in += 2e-15 / 100e-12;
        input.time.push_back(t);
        input.value.push_back(v);
        current.time.push_back(t);
        current.value.push_back(-i_in);  // a source's branch current flows out of the pin
    }
    double measured = thresholdCapacitance(input, current, vdd, true, kShares, 0, 4e-9);
    EXPECT_NEAR(measured, capacitance, 0.002 * capacitance);

    // Over the whole swing the Miller pulse is in: (10 fF · 0.8 V + 2 fC) / 0.8 V
    double swing = std::fabs(integrate(current, 0, 4e-9)) / vdd;
    EXPECT_NEAR(swing, 12.5e-15, 0.05e-15);

    // A falling edge of the same pin gives the same value
    Trace falling = input, fallingCurrent = current;
    for (auto& value : falling.value) value = vdd - value;
    for (auto& value : fallingCurrent.value) value = -value;
    EXPECT_NEAR(thresholdCapacitance(falling, fallingCurrent, vdd, false, kShares, 0, 4e-9), capacitance,
                0.002 * capacitance);

    // An input that never reaches the upper threshold fails
    EXPECT_THROW(thresholdCapacitance(input, current, vdd, true, kShares, 0, 0.3e-9), MeasureError);
}

TEST(CapacitorSearch, FindsTheSlewOnAnAffineDriver) {
    std::printf("capacitor search on an affine driver, within and past its reach\n");
    auto affine = [](double capacitance) { return 0.3 + 50 * capacitance; };  // ns of pF
    for (double slew : {0.5, 1.5, 36.35, 163.84}) {
        CapacitorSearch found = searchCapacitor(affine, slew, 0.005, 16);
        EXPECT_TRUE(found.reached);
        EXPECT_NEAR(found.transition, slew, 0.005 * slew);
        EXPECT_LE(found.runs, 6) << slew;
    }

    // Faster than the bare driver: not reached, its own edge stands in
    CapacitorSearch bare = searchCapacitor(affine, 0.2, 0.005, 16);
    EXPECT_FALSE(bare.reached);
    EXPECT_EQ(bare.capacitance, 0);
    EXPECT_EQ(bare.runs, 1);

    // Just past the tolerance from the bare edge needs a capacitor; just inside does not
    EXPECT_TRUE(searchCapacitor(affine, 0.3 * 1.006, 0.005, 16).capacitance > 0);
    EXPECT_EQ(searchCapacitor(affine, 0.3 * 1.004, 0.005, 16).capacitance, 0);
}

TEST(CapacitorSearch, BendsAndFailures) {
    std::printf("capacitor search on a bent driver, and its failures\n");
    auto bent = [](double capacitance) { return 0.3 + 40 * capacitance + 30 * std::sqrt(capacitance); };
    CapacitorSearch found = searchCapacitor(bent, 10.0, 0.005, 16);
    EXPECT_NEAR(found.transition, 10.0, 0.05);

    // A driver that never slows, a garbled transition, and too few runs
    EXPECT_THROW(searchCapacitor([](double) { return 0.1; }, 1.0, 0.005, 16), MeasureError);
    EXPECT_THROW(searchCapacitor([](double) { return std::nan(""); }, 1.0, 0.005, 16), MeasureError);
    EXPECT_THROW(searchCapacitor([](double c) { return c > 0 ? -1.0 : 0.3; }, 1.0, 0.005, 16), MeasureError);
    EXPECT_THROW(searchCapacitor(bent, 10.0, 0.005, 2), MeasureError);
}

// A record of one pin whose rows are straight ramps of each slew
DriverRecord rampRecord() {
    DriverRecord record;
    record.corner = "tt_125C_0v75";
    record.driver = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8";
    RecordedPin pin;
    pin.cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8";
    pin.pin = "A";
    pin.load = 0.0005;
    std::vector<double> levels = recordLevels();
    for (RecordedEdge* edge : {&pin.rise, &pin.fall}) {
        edge->waveform.voltages = levels;
        for (double slew : {0.01, 0.1, 1.0}) {
            std::vector<double> times;
            for (double level : levels) times.push_back(level * slew / 0.6);
            edge->waveform.slews.push_back(slew);
            edge->waveform.times.push_back(times);
            edge->reached.push_back(slew > 0.05);
            edge->capacitance.push_back(slew * 0.01);
        }
    }
    record.pins.push_back(pin);
    return record;
}

TEST(DriverRecordFile, RoundTrip) {
    std::printf("driver record written and read back\n");
    TempFolder folder("driver-record", true);
    std::string path = (folder.path / "tt_125C_0v75.json").string();
    writeDriverRecord(path, rampRecord());
    DriverRecord read = readDriverRecord(path);
    const RecordedPin& pin = read.at("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "A");
    EXPECT_EQ(pin.rise.waveform.slews, (std::vector<double>{0.01, 0.1, 1.0}));
    EXPECT_EQ(pin.fall.reached, (std::vector<bool>{false, true, true}));
    EXPECT_NEAR(pin.stimulus().of(true).duration(0.1), 0.1 / 0.6, 1e-12);
    EXPECT_THROW(read.at("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "B"), MeasureError);

    // No slew outside the record's rows, just past either end
    EXPECT_NO_THROW(pin.rise.waveform.shape(1.0));
    EXPECT_THROW(pin.rise.waveform.shape(0.0099), MeasureError);
    EXPECT_THROW(pin.fall.waveform.shape(1.001), MeasureError);
}

void expectFails(const std::string& path, const std::string& text, const std::string& named) {
    {
        std::ofstream out(path);
        out << text;
    }
    try {
        readDriverRecord(path);
        ADD_FAILURE() << "no error for " << named;
    } catch (const MeasureError& error) {
        EXPECT_NE(std::string(error.what()).find(named), std::string::npos) << error.what();
    }
}

TEST(DriverRecordFile, MissingAndGarbledFail) {
    std::printf("driver record: missing, garbled JSON, short row, times that turn back\n");
    TempFolder folder("driver-record", true);
    std::string path = (folder.path / "tt_125C_0v75.json").string();
    EXPECT_THROW(readDriverRecord(path), MeasureError);

    writeDriverRecord(path, rampRecord());
    std::string good = readAll(path);
    expectFails(path, good.substr(0, good.size() / 2), path + ":");
    expectFails(path, "{\n \"corner\": \"x\",\n \"driver\": 3\n}\n", path);

    // A row one level short, and a row whose times turn back, name the pin and edge
    nlohmann::json record = nlohmann::json::parse(good);
    record["pins"][0]["rise"]["times"][1].erase(record["pins"][0]["rise"]["times"][1].begin());
    expectFails(path, record.dump(1), "A rise");
    record = nlohmann::json::parse(good);
    record["pins"][0]["fall"]["times"][2][5] = 0.0;
    expectFails(path, record.dump(1), "A fall");
    record = nlohmann::json::parse(good);
    record["pins"][0]["fall"]["reached"].erase(0);
    expectFails(path, record.dump(1), "A fall");
    record = nlohmann::json::parse(good);
    record["pins"] = nlohmann::json::array();
    expectFails(path, record.dump(1), "no pin");
}

// Rows of unlike shape: row k follows level + 0.3 k level^2, scaled so that 20% and 80% lie a slew apart
DriverWaveform unlikeRows() {
    DriverWaveform waveform;
    waveform.voltages = recordLevels();
    waveform.slews = {0.01, 0.1, 1.0};
    for (size_t k = 0; k < waveform.slews.size(); ++k) {
        auto shape = [&](double level) { return level + 0.3 * k * level * level; };
        double span = shape(0.8) - shape(0.2);
        std::vector<double> times;
        for (double level : waveform.voltages) times.push_back(waveform.slews[k] * shape(level) / span);
        waveform.times.push_back(times);
    }
    return waveform;
}

TEST(SimilarityEdge, OffTheGridAndJoinedInLogG) {
    std::printf("recorded edge scaled by similarity, off the grid in the last interval, joined in ln g\n");
    DriverWaveform waveform = unlikeRows();
    size_t top = waveform.voltages.size() - 1;

    // 0.55 ns at a ratio of 1.6 reads 0.88 ns, in the last interval: the rows interpolated here, then divided by the ratio
    double at = 0.55 * 1.6, fraction = (at - 0.1) / (1.0 - 0.1);
    double byHand = (waveform.times[1][top] + fraction * (waveform.times[2][top] - waveform.times[1][top])) / 1.6;
    auto fromFast = similarityEdge(waveform, 0.55, 1.6);
    EXPECT_NEAR(fromFast[top], byHand, 1e-12);
    EXPECT_NEAR(fromFast[18] - fromFast[6], 0.55, 1e-12);

    // The slower anchor reads 0.385 ns in the same interval; the join weighs by ln g
    auto fromSlow = similarityEdge(waveform, 0.55, 0.7);
    double share = (std::log(1.0) - std::log(0.7)) / (std::log(1.6) - std::log(0.7));
    double joined = joinInLogG(fromSlow[top], fromFast[top], 0.7, 1.6, 1.0);
    EXPECT_NEAR(joined, (1 - share) * fromSlow[top] + share * fromFast[top], 1e-12);
    EXPECT_NE(fromSlow[top], fromFast[top]);

    // Outside the record's slews, at either end
    EXPECT_THROW(similarityEdge(waveform, 0.8, 1.5), ScaleError);
    EXPECT_THROW(similarityEdge(waveform, 0.005, 1.5), ScaleError);
}

}  // namespace
}  // namespace spare
