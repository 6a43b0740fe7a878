// Cell description
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace spare {

struct PgPin {
    std::string name;
    std::string type;  // primary_power, backup_power, primary_ground, nwell, pwell
};

struct Pin {
    std::string name;
    std::string direction;  // input or output
    std::string function;   // outputs only
    std::string related_power_pin;
    std::string related_ground_pin;
    bool isolation_cell_data_pin = false;
    bool isolation_cell_enable_pin = false;
    std::string isolation_enable_condition;  // outputs of isolation cells: when the output is clamped
    bool clock = false;                      // the enable of a latch
};

// latch (variable, inverted) { data_in; enable; }, transparent while enable is high
struct Latch {
    std::string variable;  // IQ
    std::string inverted;  // IQ_N
    std::string data_in;
    std::string enable;
    std::string node;           // netlist node that holds the variable, for setting a stored state
    std::string inverted_node;  // and the one that holds its inverse
};

// A setup or hold check of a data pin against the latch's closing edge
struct Constraint {
    std::string related_pin;
    std::string pin;
    std::string timing_type;  // setup_falling or hold_falling
};

// A device that drives one stage of an arc
struct Stage {
    std::string name;    // internal net or output it drives
    std::string nfet;    // flavour, e.g. sky130_fd_pr__nfet_01v8
    double nfet_w = 0;   // um
    std::string pfet;
    double pfet_w = 0;
};

struct Arc {
    std::string related_pin;
    std::string pin;
    std::string timing_sense;  // positive_unate, negative_unate, non_unate
    std::string timing_type;   // combinational, or rising_edge for a latch's enable
    std::vector<Stage> stages;       // a unate arc's inverting stages, first stage first
    std::vector<Stage> rise_stages;  // a non_unate arc's stages to a rising and to a falling output
    std::vector<Stage> fall_stages;
};

struct CellDescription {
    std::string name;
    std::string source;  // the file it came from
    bool always_on = false;
    bool is_isolation_cell = false;
    std::vector<PgPin> pg_pins;
    std::vector<Pin> pins;
    std::vector<Arc> arcs;
    std::vector<std::string> leakage_when;  // when strings
    std::optional<Latch> latch;
    std::vector<Constraint> constraints;
    std::vector<std::string> pulse_pins;  // pins with a min_pulse_width check of a high pulse

    const Pin& pin(const std::string& name) const;  // throws when absent
    std::vector<std::string> inputs() const;        // input pins in file order
    const Pin& output() const;                      // the first output pin; throws when there is none
    bool isPower(const std::string& pgPin) const;   // power and nwell pins sit at the supply
};

}  // namespace spare
