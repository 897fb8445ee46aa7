package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases trim_bench]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odel-trim-[pid]]

# the bench in its own folder with the stand-in ngspice first on the path, at
# most jobs runs at once
set jobs 4
proc run_bench {extra args} {
    global env root cases scratch jobs
    file delete -force $scratch
    file mkdir [file join $scratch run]
    foreach name {header netlist} {
        close [open [file join $scratch $name.spice] w]
    }
    set case [file join $scratch case.tcl]
    set channel [open $case w]
    puts $channel "source [list [file join $cases case.tcl]]\n$extra"
    close $channel
    # The settings go through env so that the test's own environment stays as it
    # was; a whole-array unset of env would unlink it from the process.
    set settings [list \
        PATH=$cases:$env(PATH) \
        SIGNOFF_HEADER=[file join $scratch header.spice] \
        SIGNOFF_NETLIST=[file join $scratch netlist.spice] \
        SIGNOFF_DIR=[file join $scratch run] \
        SIGNOFF_CORNER=tt \
        ODEL_JOBS=$jobs \
        ODEL_TEST_WAVE=[file join $root tests wave.tcl] \
        ODEL_TEST_CASE=$case \
        ODEL_TEST_LOG=[file join $scratch runs.log]]
    set here [pwd]
    cd $root
    set status [catch {exec env {*}$settings [info nameofexecutable] benches/trim.tcl {*}$args 2>@1} output]
    cd $here
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return missing
    }
    return $value
}

# runs of the last bench in the order they started, and the most in flight at once
proc started {} {
    global scratch
    set channel [open [file join $scratch runs.log]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set order {}
    set running 0
    set most 0
    foreach line $lines {
        lassign $line event name
        if {$event eq "start"} {
            lappend order $name
            set most [expr {max($most, [incr running])}]
        } else {
            incr running -1
        }
    }
    list $order $most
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

test trim-bench-order {the clean and skewed runs of codes 2 to 4 start ahead of the rest of the sweep} -setup {
    set jobs 1
} -body {
    lassign [run_bench {}] status output
    lassign [started] order most
    list $status $most [lsort [lrange $order 0 5]] [lsort [lrange $order 6 end]]
} -cleanup {
    set jobs 4
} -result {0 1 {clean2 clean3 clean4 code2 code3 code4} {code0 code1 code5 code6 code7}}

test trim-bench-bound {the runs start together up to the bound and never pass it} -setup {
    set jobs 3
} -body {
    lassign [run_bench {set hold_ms 300}] status output
    lassign [started] order most
    list $status $most [llength $order]
} -cleanup {
    set jobs 4
} -result {0 3 11}

test trim-bench-positions {each top-gate crossing of codes 2 to 4 after and before its master-LO crossings} -body {
    lassign [run_bench {}] status output
    set half [expr {1e12 / 1830.4e6 / 2.0}]
    set wrong {}
    foreach code {2 3 4} {
        set loq [expr {20.0 + 30.0 * $code}]
        set loi [expr {$loq + 10.0}]
        if {![regexp -line "^code $code position loi (\\S+) ps after, (\\S+) ps before; loq (\\S+) ps after, (\\S+) ps before\$" \
                $output -> loi_after loi_before loq_after loq_before]} {
            lappend wrong "code $code missing"
            continue
        }
        foreach name {loi_after loi_before loq_after loq_before} \
            expected [list $loi [expr {$half - $loi}] $loq [expr {$half - $loq}]] {
            if {![near [set $name] $expected 0.06]} {
                lappend wrong "code $code $name [set $name] (expected [format %.2f $expected])"
            }
        }
    }
    list $status $wrong [regexp -all -line {^code \d position } $output]
} -result {0 {} 3}

test trim-bench-positions-garbled {a garbled waveform at the frozen code fails before any position is printed} -body {
    lassign [run_bench {set garble code3}] status output
    list $status [string match "*post failed in code3*" $output] [regexp -all -line {^code \d position } $output]
} -result {1 1 0}

test trim-bench-klu {every deck of the sweep solves with KLU} -body {
    lassign [run_bench {}] status output
    set missing {}
    foreach deck [lsort [glob -directory [file join $scratch run] */run.sp]] {
        set channel [open $deck]
        if {![regexp -line {^\.option klu$} [read $channel]]} {
            lappend missing [file tail [file dirname $deck]]
        }
        close $channel
    }
    list $status [llength [glob -directory [file join $scratch run] */run.sp]] $missing
} -result {0 11 {}}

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
