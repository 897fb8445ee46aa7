package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set flow_script [file join $root benches flow.tcl]
set cases [file join $root tests cases]
source $flow_script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odel-flow-[pid]]
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a copy of the clean run folder, with a file of it replaced or removed
proc run_copy {name args} {
    global cases scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file copy [file join $cases flow_run] $copy
    foreach {path text} $args {
        if {$text eq "delete"} {
            file delete [file join $copy $path]
        } else {
            write_file [file join $copy $path] $text
        }
    }
    return $copy
}

# a corner log with one result line changed
proc corner_log {corner pattern replacement} {
    global cases
    set text [read_file [file join $cases flow_run sta_$corner.log]]
    regsub -line $pattern $text $replacement text
    return $text
}

proc figures_of {folder} {
    lassign [flow::collect $folder] result
    list [format %.3f [dict get $result setup_slack_ns]] \
        [format %.3f [dict get $result hold_slack_ns]] \
        [dict get $result violations]
}

# returns {status stdout}, standard error left out
proc run_bench {arguments environment} {
    global flow_script scratch
    set saved {}
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status [catch {exec [info nameofexecutable] $flow_script {*}$arguments \
        2> [file join $scratch stderr.txt]} output]
    foreach {name value} $environment {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    return [list $status $output]
}

set route_log orfs/logs/sky130hd/odel_ctrl/base/5_2_route.log
set route_report orfs/reports/sky130hd/odel_ctrl/base/5_route_drc.rpt
set flow_json orfs/logs/sky130hd/odel_ctrl/base/6_report.json

test flow-1 {a clean run gives the worst slacks of both corners and no violation} -body {
    figures_of [file join $cases flow_run]
} -result {45.661 0.220 0}

test flow-2 {the figures are printed under their names, after the notes} -body {
    set output {}
    rename ::puts ::puts_real
    proc ::puts {text} {lappend ::output $text}
    try {
        flow::report {*}[flow::collect [file join $cases flow_run]]
    } finally {
        rename ::puts {}
        rename ::puts_real ::puts
    }
    lrange $output end-3 end
} -result {{cells 135 (46 taps), core area 3415.8 um2} {setup_slack_ns = 45.661} {hold_slack_ns = 0.220} {violations = 0}}

test flow-3 {the slow corner's hold slack wins when it is the smaller} -body {
    figures_of [run_copy slow_hold sta_slow.log \
        [corner_log slow {^result hold_slack_ns .*$} {result hold_slack_ns 0.1}]]
} -result {45.661 0.100 0}

test flow-4 {router, layout, flow and corner items add up} -body {
    set log [read_file [file join $cases flow_run $route_log]]
    regsub {Number of violations = 0\.} $log {Number of violations = 2.} log
    set json [read_file [file join $cases flow_run $flow_json]]
    regsub {"finish__timing__drv__max_cap": 0} $json {"finish__timing__drv__max_cap": 1} json
    figures_of [run_copy added \
        $route_log $log \
        $route_report [read_file [file join $cases flow_route_drc.rpt]] \
        drc.lyrdb [read_file [file join $cases flow_drc_item.lyrdb]] \
        $flow_json $json \
        sta_fast.log [corner_log fast {^result max_slew 0$} {result max_slew 3}]]
} -result {45.661 0.220 7}

test flow-5 {a router count that its report does not bear out is an error} -body {
    flow::collect [run_copy disagree $route_report [read_file [file join $cases flow_route_drc.rpt]]]
} -returnCodes error -match glob -result {detailed-route log counts 0 violations, its report lists 2}

test flow-6 {an unparsed router count is an error} -body {
    set log [read_file [file join $cases flow_run $route_log]]
    regsub {Number of violations = 0\.} $log {Number of violations = none.} log
    flow::collect [run_copy router_garbled $route_log $log]
} -returnCodes error -match glob -result {unparsed line in the detailed-route log*}

test flow-7 {a missing corner log is an error} -body {
    flow::collect [run_copy no_fast sta_fast.log delete]
} -returnCodes error -match glob -result {missing report:*sta_fast.log}

test flow-8 {a garbled result line is an error} -body {
    flow::collect [run_copy garbled sta_fast.log \
        [corner_log fast {^result setup_slack_ns .*$} {result setup_slack_ns 4B.6}]]
} -returnCodes error -match glob -result {unparsed line in *: result setup_slack_ns 4B.6}

test flow-9 {a missing result is an error} -body {
    flow::collect [run_copy no_hold sta_slow.log \
        [corner_log slow {^result hold_slack_ns .*\n} {}]]
} -returnCodes error -match glob -result {no hold_slack_ns in *sta_slow.log}

test flow-10 {a result given twice is an error} -body {
    flow::collect [run_copy twice sta_slow.log \
        [corner_log slow {^result antenna 0$} "result antenna 0\nresult antenna 0"]]
} -returnCodes error -match glob -result {antenna twice in *}

test flow-11 {a truncated layout report is an error} -body {
    set text [read_file [file join $cases flow_drc_item.lyrdb]]
    flow::collect [run_copy truncated drc.lyrdb [string range $text 0 end-40]]
} -returnCodes error -match glob -result {unparsed layout report *}

test flow-12 {a flow report without a counted item is an error} -body {
    set json [read_file [file join $cases flow_run $flow_json]]
    regsub {\s*"finish__timing__drv__max_fanout": 0,} $json {} json
    flow::collect [run_copy no_fanout $flow_json $json]
} -returnCodes error -match glob -result {no finish__timing__drv__max_fanout in *}

test flow-13 {the layout deck runs on one thread} -body {
    set deck [file join $scratch deck.lydrc]
    write_file $deck "deep\nthreads(4)\nverbose(true)\n"
    flow::drc_deck $deck [file join $scratch one.lydrc]
    read_file [file join $scratch one.lydrc]
} -result "deep\nthreads(1)\nverbose(true)\n"

test flow-14 {a deck without its threads line is an error} -body {
    set deck [file join $scratch deck.lydrc]
    write_file $deck "deep\nverbose(true)\n"
    flow::drc_deck $deck [file join $scratch one.lydrc]
} -returnCodes error -match glob -result {no single threads line in *}

test flow-15 {without a run folder the bench exits non-zero and prints no figure} -body {
    run_bench {} {SIGNOFF_DIR {}}
} -result {1 {child process exited abnormally}}

test flow-16 {a failing flow exits non-zero and prints no figure} -body {
    set empty [file join $scratch empty_flow]
    file mkdir $empty
    run_bench [list [file join $scratch failed_run]] [list FLOW_HOME $empty]
} -result {1 {child process exited abnormally}}

file delete -force $scratch
cleanupTests
