# Read a written SDF file back onto its design

# Check the inputs
foreach name {SPARE_LIBERTY SPARE_VERILOG SPARE_TOP SPARE_SDF} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "sdf_readback.tcl: $name is not set"
    }
}
if {![file readable $env(SPARE_SDF)]} {
    error "sdf_readback.tcl: cannot read $env(SPARE_SDF)"
}

# Read the design and annotate it
read_liberty $env(SPARE_LIBERTY)
read_verilog $env(SPARE_VERILOG)
link_design $env(SPARE_TOP)
read_sdf $env(SPARE_SDF)
puts "read sdf $env(SPARE_SDF)"
