package require Tcl 8.6
package require json

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design odel_ctrl
    variable platform sky130hd

    # extraction rules for each timing corner
    variable rules {slow max fast min}

    # flow report items counted as violations
    variable flow_metrics {
        finish__timing__drv__max_slew
        finish__timing__drv__max_cap
        finish__timing__drv__max_fanout
        finish__flow__errors__count
    }
    variable corner_results {
        setup_slack_ns hold_slack_ns max_slew max_capacitance max_fanout
        antenna constraint_warnings
    }
    variable corner_counts {max_slew max_capacitance max_fanout antenna constraint_warnings}
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "missing report: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::stage_folder {work kind} {
    variable design
    variable platform
    return [file join $work $kind $platform $design base]
}

# routing violations, the router's last count checked against its report
proc flow::route_violations {work} {
    set log [read_text [file join [stage_folder $work logs] 5_2_route.log]]
    set count {}
    foreach line [regexp -all -inline -line {^\[INFO DRT-0199\].*$} $log] {
        if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $line -> count]} {
            error "unparsed line in the detailed-route log: $line"
        }
    }
    if {$count eq ""} {
        error "no violation count in the detailed-route log"
    }

    set report [read_text [file join [stage_folder $work reports] 5_route_drc.rpt]]
    set listed [regexp -all -line {^violation type:} $report]
    if {$listed != $count} {
        error "detailed-route log counts $count violations, its report lists $listed"
    }
    return $count
}

# the platform's layout deck, with its thread count cut to one
proc flow::drc_deck {deck copy} {
    set text [read_text $deck]
    if {[regsub -all -line {^threads\(\d+\)$} $text {threads(1)} text] != 1} {
        error "no single threads line in $deck"
    }
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
}

proc flow::drc_items {path} {
    set text [read_text $path]
    if {![regexp {<items>(.*)</items>\s*</report-database>\s*$} $text -> items]} {
        error "unparsed layout report $path"
    }
    set count 0
    foreach item [regexp -all -inline {<item>.*?</item>} $items] {
        if {![regexp {<multiplicity>(\d+)</multiplicity>} $item -> multiplicity]} {
            error "unparsed item in layout report $path"
        }
        incr count $multiplicity
    }
    if {[regexp -all {<item>} $items] != [regexp -all {</item>} $items]} {
        error "unparsed item in layout report $path"
    }
    return $count
}

proc flow::flow_report {work} {
    variable flow_metrics
    set path [file join [stage_folder $work logs] 6_report.json]
    if {[catch {::json::json2dict [read_text $path]} metrics]} {
        error "unparsed flow report $path: $metrics"
    }
    set keys [concat $flow_metrics {
        finish__design__instance__count
        finish__design__instance__count__class:tap_cell
        finish__design__core__area
    }]
    foreach key $keys {
        if {![dict exists $metrics $key]} {
            error "no $key in $path"
        }
        if {![string is double -strict [dict get $metrics $key]]} {
            error "unparsed $key in $path: [dict get $metrics $key]"
        }
    }
    return $metrics
}

# figures of one corner's timing log, each exactly once
proc flow::corner_figures {path} {
    variable corner_results
    set figures {}
    foreach line [split [read_text $path] \n] {
        if {![string match "result *" $line]} {
            continue
        }
        if {![regexp {^result (\w+) (\S+)$} $line -> name value]
                || $name ni $corner_results
                || ![string is double -strict $value]} {
            error "unparsed line in $path: $line"
        }
        if {[dict exists $figures $name]} {
            error "$name twice in $path"
        }
        dict set figures $name $value
    }
    foreach name $corner_results {
        if {![dict exists $figures $name]} {
            error "no $name in $path"
        }
    }
    return $figures
}

# figures and notes of a finished run folder
proc flow::collect {folder} {
    variable rules
    variable flow_metrics
    variable corner_counts
    set work [file join $folder orfs]

    set violations [route_violations $work]
    incr violations [drc_items [file join $folder drc.lyrdb]]
    set metrics [flow_report $work]
    foreach key $flow_metrics {
        incr violations [dict get $metrics $key]
    }

    set setup {}
    set hold {}
    set notes {}
    foreach corner [dict keys $rules] {
        set figures [corner_figures [file join $folder sta_$corner.log]]
        foreach name $corner_counts {
            set count [dict get $figures $name]
            if {![string is integer -strict $count]} {
                error "$name at $corner is not a count: $count"
            }
            incr violations $count
        }
        lappend setup [dict get $figures setup_slack_ns]
        lappend hold [dict get $figures hold_slack_ns]
        lappend notes [format "%s corner, setup slack %.3f ns, hold slack %.3f ns" \
            $corner [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]]
    }
    lappend notes [format "cells %d (%d taps), core area %.1f um2" \
        [dict get $metrics finish__design__instance__count] \
        [dict get $metrics finish__design__instance__count__class:tap_cell] \
        [dict get $metrics finish__design__core__area]]

    set result [list \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns [tcl::mathfunc::min {*}$hold] \
        violations $violations]
    return [list $result $notes]
}

proc flow::report {result notes} {
    foreach note $notes {
        puts $note
    }
    puts [format "setup_slack_ns = %.3f" [dict get $result setup_slack_ns]]
    puts [format "hold_slack_ns = %.3f" [dict get $result hold_slack_ns]]
    puts "violations = [dict get $result violations]"
}

proc flow::need_env {names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
}

# the flow's own setting of a variable
proc flow::make_variable {make name} {
    set output [exec {*}$make print-$name 2>@1]
    if {![regexp -line "^${name}: (\\S+)\\s*\$" $output -> value]} {
        error "unparsed $name from the flow: $output"
    }
    return $value
}

proc flow::run {folder} {
    variable root
    variable rules
    need_env {FLOW_HOME PDK_ROOT}

    # a fresh work folder, because the flow's make does not track its hook scripts
    set work [file join $folder orfs]
    file delete -force $work
    file mkdir $work
    set make [list make -s -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]

    set start [clock seconds]
    if {[catch {exec {*}$make finish > [file join $folder flow.log] 2>@1} message]} {
        error "the flow failed, see [file join $folder flow.log]: $message"
    }
    set odb [file join [stage_folder $work results] 6_final.odb]
    set gds [file join [stage_folder $work results] 6_final.gds]
    foreach path [list $odb $gds] {
        if {![file isfile $path]} {
            error "missing routed result: $path"
        }
    }
    set deck [file join $folder drc.lydrc]
    drc_deck [make_variable $make KLAYOUT_DRC_FILE] $deck
    if {[catch {exec klayout -b -r $deck -rd in_gds=$gds \
            -rd report_file=[file join $folder drc.lyrdb] \
            > [file join $folder drc.log] 2>@1} message]} {
        error "layout rules failed, see [file join $folder drc.log]: $message"
    }

    set rules_dir [file join $::env(PDK_ROOT) sky130A libs.tech openlane]
    foreach {corner model} $rules {
        set liberty [make_variable $make [string toupper $corner]_LIB_FILES]
        set log [file join $folder sta_$corner.log]
        set ::env(FLOW_LIBERTY) $liberty
        set ::env(FLOW_ODB) $odb
        set ::env(FLOW_RULES) [file join $rules_dir rules.openrcx.sky130A.$model.calibre]
        set ::env(FLOW_SPEF) [file join $folder $corner.spef]
        if {[catch {exec openroad -no_init -exit -threads 1 \
                [file join $root flow sta.tcl] > $log 2>@1} message]} {
            error "timing at $corner failed, see $log: $message"
        }
    }
    return [expr {[clock seconds] - $start}]
}

proc flow::main {arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh benches/flow.tcl ?RUN_FOLDER?"
        return 2
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        puts stderr "flow: no run folder and SIGNOFF_DIR is not set"
        return 2
    }
    set folder [file normalize $folder]
    file mkdir $folder

    if {[catch {
        set seconds [run $folder]
        lassign [collect $folder] result notes
    } message]} {
        puts stderr "flow: $message"
        return 1
    }
    puts "flow and timing took $seconds s of wall time"
    report $result $notes
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [flow::main $::argv]
}
