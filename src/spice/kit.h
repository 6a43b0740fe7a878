// Process kit discovery
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace spare {

class KitError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One transistor of a cell netlist, with its sizes in the netlist's unit (um)
struct KitDevice {
    std::string flavour;  // sky130_fd_pr__nfet_01v8
    double width = 0;
    double length = 0;
};

// A SPICE number with an optional scale suffix (420000u, 1e+06u, 0.15)
double spiceNumber(const std::string& text);

struct Kit {
    std::string name;       // sky130A
    std::string root;       // $PDK_ROOT/sky130A
    std::string models;     // libs.tech/combined/sky130.lib.spice
    std::string netlist;    // libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    std::string liberty;    // folder of the shipped Liberty files
    std::string lef;        // the cell library's LEF
    std::string version;    // library and device commits from the kit's node information
    std::vector<std::string> processes;  // model sections: ff, fs, sf, ss, tt
    std::string library;    // sky130_fd_sc_hd

    // Throws KitError listing the installed kits when name is not one of them, or naming
    // the missing file when one is absent
    static Kit open(const std::string& name, const std::string& library = "sky130_fd_sc_hd");

    // Kits under the kit root (PDK_ROOT, default /opt/pdk) that carry the cell library
    static std::vector<std::string> installed(const std::string& library = "sky130_fd_sc_hd");
    static std::string pdkRoot();

    void requireProcess(const std::string& process) const;  // lists the sections when absent
    std::string shippedLiberty(const std::string& corner) const;  // path of library__CORNER.lib
    std::vector<std::string> shippedCorners() const;             // corners with a Liberty file
    double area(const std::string& cell) const;                  // SIZE from the LEF, um2
    std::vector<std::string> ports(const std::string& cell) const;  // .subckt port order
    std::vector<KitDevice> devices(const std::string& cell) const;  // X lines of the .subckt, in order
};

}  // namespace spare
