package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases trim_bench]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odel-trim-[pid]]

# the bench in its own folder with the stand-in ngspice first on the path
proc run_bench {extra args} {
    global env root cases scratch
    file delete -force $scratch
    file mkdir [file join $scratch run]
    foreach name {header netlist} {
        close [open [file join $scratch $name.spice] w]
    }
    set case [file join $scratch case.tcl]
    set channel [open $case w]
    puts $channel "source [list [file join $cases case.tcl]]\n$extra"
    close $channel
    set saved [array get env]
    set env(PATH) "$cases:$env(PATH)"
    set env(SIGNOFF_HEADER) [file join $scratch header.spice]
    set env(SIGNOFF_NETLIST) [file join $scratch netlist.spice]
    set env(SIGNOFF_DIR) [file join $scratch run]
    set env(SIGNOFF_CORNER) tt
    set env(ODEL_JOBS) 4
    set env(ODEL_TEST_WAVE) [file join $root tests wave.tcl]
    set env(ODEL_TEST_CASE) $case
    set here [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] benches/trim.tcl {*}$args 2>@1} output]
    cd $here
    array unset env
    array set env $saved
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return missing
    }
    return $value
}

proc near {actual expected tolerance} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance}
}

set per_ps [expr {tan(acos(-1.0) * 915.2e6 * 1e-12)}]

test trim-bench-leakage {the worst skew leakage of codes 2 to 4 and the figures of the sweep} -body {
    lassign [run_bench {}] status output
    list $status [near [figure $output skew_leak_pct] 4.0 0.02] [figure $output window_loss_db] \
        [figure $output step_min_ps] [figure $output step_max_ps]
} -result {0 1 6.000 30.00 30.00}

test trim-bench-b0 {b0 and b1 are read from the clean run and the difference, not swapped} -body {
    lassign [run_bench {}] status output
    source [file join $cases case.tcl]
    lassign [image 3 0] size phase
    set b0_ps [expr {$size / 0.2 / $per_ps}]
    set b0_deg [expr {($phase - 0.3) * 180.0 / acos(-1.0)}]
    set b1_ps [expr {0.02 * tan(acos(-1.0) * 915.2e6 * 10e-12) / $per_ps}]
    regexp -line {^code 3 clean .* b0 (\S+) ps at (\S+) deg, b1 (\S+) ps at (\S+) deg, skew (\S+) ps, leakage (\S+) %} \
        $output -> b0 b0_angle b1 b1_angle skew leakage
    list [near $b0 $b0_ps 0.002] [near $b0_angle $b0_deg 0.2] [near $b1 $b1_ps 0.002] \
        [near $b1_angle [expr {2.0 * 180.0 / acos(-1.0)}] 0.2] [near $skew 10.0 0.05] [near $leakage 2.0 0.02]
} -result {1 1 1 1 1 1}

test trim-bench-failed-run {a clean run that fails is named and fails the bench} -body {
    lassign [run_bench {set fail clean3}] status output
    list $status [string match "*ngspice failed in clean3*" $output] [figure $output skew_leak_pct]
} -result {1 1 missing}

test trim-bench-garbled {a garbled waveform fails the bench and names its run} -body {
    lassign [run_bench {set garble code5}] status output
    list $status [string match "*post failed in code5*" $output] [figure $output window_loss_db]
} -result {1 1 missing}

test trim-bench-runs {the sweep runs eight skewed codes and a clean die at codes 2 to 4} -body {
    lassign [run_bench {}] status output
    list $status [lsort [glob -tails -directory [file join $scratch run] -type d *]]
} -result {0 {clean2 clean3 clean4 code0 code1 code2 code3 code4 code5 code6 code7}}

test trim-bench-variant {a record variant runs codes 2 to 4 alone and prints no window} -body {
    lassign [run_bench {} late_window] status output
    list $status [lsort [glob -tails -directory [file join $scratch run] -type d *]] \
        [near [figure $output skew_leak_pct] 4.0 0.02] [figure $output window_loss_db] \
        [string match "*tran 2p 104.9301n 35n 10p*" [read [open [file join $scratch run code3 run.sp]]]]
} -result {0 {clean2 clean3 clean4 code2 code3 code4} 1 missing 1}

test trim-bench-unknown-variant {an unknown variant fails before any run} -body {
    lassign [run_bench {} quarter_step] status output
    list $status [string match "*variant 'quarter_step' is not one of*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
