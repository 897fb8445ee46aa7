package require Tcl 8.6

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $logic::root benches common.tcl]

proc logic::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the whole output goes to the log, which is returned
proc logic::run {log command} {
    if {[catch {exec {*}$command >& $log} message]} {
        error "[file tail [lindex $command 0]] failed ($message), see $log"
    }
    return [read_file $log]
}

# one figure, printed once as a whole number, and as many report lines as it counts
proc logic::parse {text figure prefix} {
    set values {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(%Error|%Fatal|ERROR|FATAL)} $line]} {
            error "simulator error: $line"
        }
        if {[string match "$prefix *" $line]} {
            lappend lines $line
        } elseif {[regexp "^\\s*$figure\\M" $line]} {
            if {![regexp "^$figure = (\\d+)\$" $line -> value]} {
                error "unparsed line: $line"
            }
            lappend values [scan $value %d]
        }
    }
    if {[llength $values] == 0} {
        error "no $figure printed"
    }
    if {[llength $values] > 1} {
        error "$figure printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {$value != [llength $lines]} {
        error "$figure = $value printed with [llength $lines] lines starting '$prefix'"
    }
    return [list $value $lines]
}

proc logic::bench {dir frozen} {
    variable root
    set sources [lmap path {rtl/odel_ctrl.sv model/odel.sv tb/odel_ctrl_tb.sv} {file join $root $path}]
    file delete -force [file join $dir verilator]
    run [file join $dir verilator.log] [list verilator --binary --timing -j 2 \
        -Wall -Wno-DECLFILENAME --timescale 1ns/1ps \
        --top-module odel_ctrl_tb -GTRIM_FROZEN=$frozen \
        -Mdir [file join $dir verilator] -o odel_ctrl_tb {*}$sources]
    return [run [file join $dir bench.log] [list [file join $dir verilator odel_ctrl_tb]]]
}

proc logic::reset_test {dir frozen} {
    variable root
    set sources [lmap path {rtl/odel_ctrl.sv tb/odel_ctrl_reset.sv} {file join $root $path}]
    set image [file join $dir reset.vvp]
    file delete -force $image
    run [file join $dir iverilog.log] [list iverilog -g2012 -Wall \
        -P odel_ctrl_reset.TRIM_FROZEN=$frozen -o $image {*}$sources]
    return [run [file join $dir reset.log] [list vvp -n $image]]
}

proc logic::main {arguments} {
    variable root
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set dir $env(SIGNOFF_DIR)
    } elseif {[llength $arguments] == 1} {
        set dir [lindex $arguments 0]
    } else {
        puts stderr "usage: tclsh benches/logic.tcl FOLDER (or SIGNOFF_DIR set)"
        return 2
    }

    # both figures or none
    if {[catch {
        file mkdir $dir
        set dir [file normalize $dir]
        set frozen [bench::frozen_code [file join $root trim frozen.spice]]
        lassign [parse [bench $dir $frozen] failures failed:] failures failure_lines
        lassign [parse [reset_test $dir $frozen] unknown_outputs unknown:] unknown unknown_lines
    } message]} {
        puts stderr "logic.tcl: $message"
        return 1
    }
    foreach line [concat $failure_lines $unknown_lines] {
        puts $line
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
    return 0
}

if {[info script] eq $::argv0} {
    exit [logic::main $::argv]
}
