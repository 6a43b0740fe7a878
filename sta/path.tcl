# Path arrivals of one chain

# Check the inputs
foreach name {SPARE_LIBERTY SPARE_VERILOG SPARE_TOP SPARE_INPUT SPARE_OUTPUT SPARE_TRANSITION SPARE_LOAD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "path.tcl: $name is not set"
    }
}
foreach name {SPARE_TRANSITION SPARE_LOAD} {
    if {![string is double -strict $env($name)] || $env($name) < 0} {
        error "path.tcl: $name is not a number of zero or more: '$env($name)'"
    }
}

# Read and link the chain
read_liberty $env(SPARE_LIBERTY)
read_verilog $env(SPARE_VERILOG)
link_design $env(SPARE_TOP)

# Take and report times in ns and loads in pF, whatever units the library declares
set_cmd_units -time ns -capacitance pF

# Find a port of the given direction
proc chain_port {name direction} {
    set port [get_ports -quiet $name]
    if {[llength $port] != 1} {
        error "path.tcl: the chain has no port $name"
    }
    if {[get_property $port direction] ne $direction} {
        error "path.tcl: port $name is not an $direction"
    }
    return $port
}
set input [chain_port $env(SPARE_INPUT) input]
set output [chain_port $env(SPARE_OUTPUT) output]

# Hold the case ports
if {[info exists env(SPARE_CASE)]} {
    foreach item $env(SPARE_CASE) {
        if {![regexp {^([^=]+)=([01])$} $item -> name value]} {
            error "path.tcl: case '$item' is not port=0 or port=1"
        }
        set_case_analysis $value [chain_port $name input]
    }
}

# Launch and capture on a virtual clock at time zero. Unclocked data does not pass the D to Q arc
# of a latch that a case value holds open, so the chain is timed as a clocked path instead.
create_clock -name spare_virtual -period 1000
set_input_delay 0 -clock spare_virtual $input
set_output_delay 0 -clock spare_virtual $output

# Drive the input and find every net a cell output drives
set_input_transition $env(SPARE_TRANSITION) $input
set driven {}
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] in {output tristate bidirect}} {
        foreach net [get_nets -quiet -of_objects $pin] {
            dict set driven [get_full_name $net] $net
        }
    }
}
if {[dict size $driven] == 0} {
    error "path.tcl: no cell output drives a net"
}

# Take the nets' own loads, each on a net that a cell output drives
set net_loads {}
if {[info exists env(SPARE_NET_LOADS)]} {
    foreach item $env(SPARE_NET_LOADS) {
        if {![regexp {^([^=]+)=([0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?)$} $item -> name value] || !($value > 0)} {
            error "path.tcl: net load '$item' is not net=pF with a load above zero"
        }
        if {[llength [get_nets -quiet $name]] != 1} {
            error "path.tcl: the chain has no net $name"
        }
        if {![dict exists $driven $name]} {
            error "path.tcl: no cell output drives net $name"
        }
        if {[dict exists $net_loads $name]} {
            error "path.tcl: net $name is given two loads"
        }
        dict set net_loads $name $value
    }
}

# Load each driven net with its own load or the common one
set common {}
dict for {name net} $driven {
    if {[dict exists $net_loads $name]} {
        set_load [dict get $net_loads $name] $net
    } else {
        lappend common $net
    }
}
if {[llength $common] > 0} {
    set_load $env(SPARE_LOAD) $common
}

# Pick one timing arc of an edge by its edges
proc edge_arc {edge from_edge to_edge} {
    foreach arc [$edge timing_arcs] {
        if {[$arc from_edge_name] eq $from_edge && [$arc to_edge_name] eq $to_edge} {
            return $arc
        }
    }
    error "path.tcl: [$edge to_string] has no $from_edge to $to_edge arc"
}

# Find the graph edge from one pin to another
proc pin_edge {from to} {
    set iterator [[lindex [$to vertices] 0] in_edge_iterator]
    set found ""
    while {$found eq "" && [$iterator has_next]} {
        set edge [$iterator next]
        if {[$edge from_pin] eq $from} {
            set found $edge
        }
    }
    $iterator finish
    if {$found eq ""} {
        error "path.tcl: no timing edge from [get_full_name $from] to [get_full_name $to]"
    }
    return $found
}

# Read the load that the delay calculator used for one arc from its report
proc arc_load {from to from_edge to_edge} {
    set arrows {rise ^ fall v}
    set head [format "%s %s -> %s %s" [get_property $from lib_pin_name] [dict get $arrows $from_edge] \
                  [get_property $to lib_pin_name] [dict get $arrows $to_edge]]
    sta::redirect_string_begin
    report_dcalc -from $from -to $to -max -digits 10
    set report [sta::redirect_string_end]
    set inside 0
    foreach line [split $report "\n"] {
        if {[string trim $line] eq $head} {
            set inside 1
        } elseif {$inside && [regexp {total_output_net_capacitance = (\S+)} $line -> load]} {
            return $load
        }
    }
    error "path.tcl: report_dcalc of [get_full_name $from] to [get_full_name $to] has no load for $head"
}

# Time the worst path from each input edge, then each cell on it from its input pin to its output pin
set scene [sta::cmd_scene]
foreach input_edge {rise fall} {
    set ends [find_timing_paths -${input_edge}_from $input -to $output -path_delay max \
                  -group_path_count 1 -endpoint_path_count 1]
    if {[llength $ends] != 1} {
        error "path.tcl: [llength $ends] paths from $input_edge at $env(SPARE_INPUT) to $env(SPARE_OUTPUT)"
    }
    set points [get_property [lindex $ends 0] points]
    set first [lindex $points 0]
    set last [lindex $points end]
    if {[dict get {^ rise v fall} [$first edge]] ne $input_edge} {
        error "path.tcl: the $input_edge path starts with edge [$first edge]"
    }
    set output_edge [dict get {^ rise v fall} [$last edge]]
    puts [format "arrival %s %s %.10g" $input_edge $output_edge [expr {[$last arrival] * 1e9}]]

    set previous ""
    foreach point $points {
        set pin [$point pin]
        if {![$pin is_top_level_port] && [get_property $pin direction] ne "input"} {
            set from [$previous pin]
            set instance [get_full_name [$pin instance]]
            if {[$from is_top_level_port] || [get_full_name [$from instance]] ne $instance} {
                error "path.tcl: [get_full_name $pin] follows [get_full_name $from] on the path"
            }
            set from_edge [dict get {^ rise v fall} [$previous edge]]
            set to_edge [dict get {^ rise v fall} [$point edge]]
            set edge [pin_edge $from $pin]
            set delay [$edge arc_delay [edge_arc $edge $from_edge $to_edge] $scene max]
            set slew [[lindex [$from vertices] 0] slew $from_edge max]
            set load [arc_load $from $pin $from_edge $to_edge]

            # Hold the load to the net's capacitance for either edge, which OpenSTA gives in farads.
            # report_dcalc prints the library's unit, so a library not in pF would show here.
            set net_load [expr {[[$pin net] capacitance $scene max] * 1e12}]
            if {!($load >= 0.5 * $net_load && $load <= 1.000001 * $net_load)} {
                error "path.tcl: load $load of [get_full_name $pin] does not fit its net's $net_load pF"
            }
            puts [format "stage %s %s %s %s %.10g %.10g %.10g" $instance [get_property $from lib_pin_name] \
                      [get_property $pin lib_pin_name] $from_edge [expr {$slew * 1e9}] $load [expr {$delay * 1e9}]]
        }
        set previous $point
    }
}

# Write the design's delays
if {[info exists env(SPARE_SDF)] && $env(SPARE_SDF) ne ""} {
    write_sdf -include_typ -digits 6 -no_timestamp -no_version $env(SPARE_SDF)
}
