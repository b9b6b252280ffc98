# ------------------------------------------------------------------------------
# report.tcl    Routed slack of the logic at one corner
# ------------------------------------------------------------------------------

foreach name {CORNER LIBERTY RESULTS SDC CONTROL} {
    if {![info exists ::env($name)]} {
        puts stderr "report.tcl: $name is not set"
        exit 1
    }
}

read_liberty $::env(LIBERTY)
read_db      $::env(RESULTS)/6_final.odb
read_sdc     $::env(SDC)
read_spef    $::env(RESULTS)/6_final.spef

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Phase generator cells
# ------------------------------------------------------------------------------

# Every kit cell of the control source must be in the routed block under its
# own name and type. Decoder cells appear once for each decoder instance.
set source [open $::env(CONTROL) r]
set text [read $source]
close $source

set wanted {}
set decoders {}
set module ""
foreach line [split $text "\n"] {
    if {[regexp {^\s*module\s+(\w+)} $line -> module]} {
        continue
    }
    if {[regexp {^\s*(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\(} $line -> type name]} {
        lappend wanted $module $name $type
    } elseif {$module eq "control" && [regexp {^\s*decoder\s+(\w+)\s*\(} $line -> name]} {
        lappend decoders $name
    }
}

set expected {}
foreach {module name type} $wanted {
    if {$module eq "control"} {
        lappend expected $name $type
    } else {
        foreach decoder $decoders {
            lappend expected $decoder.$name $type
        }
    }
}

set block [ord::get_db_block]
set instances {}
foreach inst [$block getInsts] {
    lappend instances [$inst getName] [[$inst getMaster] getName]
}

set missing 0
foreach {path type} $expected {
    set found {}
    foreach {name master} $instances {
        if {$name eq $path || [string match "*.$path" $name]} {
            lappend found $master
        }
    }
    if {$found ne [list $type]} {
        puts stderr "report.tcl: control cell $path ($type) found as {$found}"
        incr missing
    }
}
if {[llength $expected] == 0 || $missing > 0} {
    puts stderr "report.tcl: [expr {[llength $expected] / 2}] control cells read, $missing not kept"
    exit 1
}
puts "control cells kept: [expr {[llength $expected] / 2}]"

# ------------------------------------------------------------------------------
# Timed register paths
# ------------------------------------------------------------------------------

# Every register data input must end a timed path in both checks, so that an
# exception or a lost clock cannot leave the figure empty.
set endpoints {}
foreach delay {max min} {
    foreach path [find_timing_paths -path_delay $delay -group_path_count 10000 \
                      -endpoint_path_count 1] {
        lappend endpoints $delay:[get_full_name [get_property $path endpoint]]
    }
}
set registers 0
foreach pin [get_pins [all_registers -data_pins]] {
    set name [get_full_name $pin]
    if {[regexp {/(RESET_B|SET_B)$} $name]} {
        continue
    }
    # The first reset synchroniser flop samples the asynchronous RESETB port.
    set ports [get_ports -quiet -of_objects [get_nets -of_objects $pin]]
    if {[llength $ports] == 1 && [get_full_name $ports] eq "RESETB"} {
        continue
    }
    incr registers
    foreach delay {max min} {
        if {[lsearch -exact $endpoints $delay:$name] < 0} {
            puts stderr "report.tcl: $name has no timed $delay path"
            exit 1
        }
    }
}
if {$registers == 0 || [llength $endpoints] == 0} {
    puts stderr "report.tcl: no timed register path"
    exit 1
}

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3

set antenna [check_antennas]
puts "antenna violations: $antenna"

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
puts [format "timed endpoints: %d, setup %.3f ns, hold %.3f ns" [llength $endpoints] $setup $hold]
puts [format "slack_%s_ns = %.3f" $::env(CORNER) [expr {min($setup, $hold)}]]
