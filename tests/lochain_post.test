package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches lochain_post.tcl]
source $post

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odel-lochain-[pid]]
file mkdir $scratch

namespace eval chain {
    variable master [expr {1.0 / 1830.4e6}]
    variable defaults {
        samples 1024
        start 25e-9
        phase 40e-12
        duty 0.0
        skew 0.0
        loi_delay 140e-12
        loq_delay 140e-12
        rise 30e-12
        columns {time lo2_p lo2_n loi_p loi_n loq_p loq_n}
        rows {}
    }
}

# level of a trapezoid that is high between each rise and the fall after it
proc chain::level {t edges rise} {
    set half [expr {$rise / 2.0}]
    set value -1.0
    foreach {up down} $edges {
        if {$t >= $up - $half && $t <= $down + $half} {
            set value [expr {min(1.0, ($t - $up + $half) / $rise * 2.0 - 1.0, ($down + $half - $t) / $rise * 2.0 - 1.0)}]
            set value [expr {max(-1.0, $value)}]
            break
        }
    }
    return $value
}

proc chain::write {path args} {
    variable master
    variable defaults
    set options [dict merge $defaults $args]
    dict with options {}

    set window [expr {8 * $master}]
    set step [expr {$window / $samples}]

    # one side's edges: rising at each master period, falling half a period plus the duty error later
    foreach side {p n} delay [list [expr {$skew / 2.0}] [expr {-$skew / 2.0}]] {
        set edges($side) {}
        for {set m -2} {$m <= 10} {incr m} {
            set up [expr {$start + $phase + $m * $master + $delay}]
            if {$side eq "n"} {
                set up [expr {$up + $master / 2.0 + $duty}]
                set down [expr {$start + $phase + ($m + 1) * $master + $delay}]
            } else {
                set down [expr {$up + $master / 2.0 + $duty}]
            }
            lappend edges($side) $up $down
        }
    }

    # top gates toggle once a master period, a delay after the master crossing that opens their window
    foreach gate {loi loq} delay [list $loi_delay $loq_delay] opening {0.5 0.0} {
        set edges($gate) {}
        for {set m -2} {$m <= 10} {incr m 2} {
            set up [expr {$start + $phase + ($m + $opening) * $master + $delay}]
            lappend edges($gate) $up [expr {$up + $master}]
        }
    }

    set lines [list [join $columns "  "]]
    for {set n 0} {$n <= $samples} {incr n} {
        set t [expr {$start + $n * $step}]
        set value(time) $t
        set value(lo2_p) [expr {1.65 + 0.15 * [level $t $edges(p) $rise]}]
        set value(lo2_n) [expr {1.65 + 0.15 * [level $t $edges(n) $rise]}]
        foreach gate {loi loq} {
            set s [level $t $edges($gate) $rise]
            set value(${gate}_p) [expr {1.8 + 0.3 * $s}]
            set value(${gate}_n) [expr {1.8 - 0.3 * $s}]
        }
        lappend lines [join [lmap column $columns {format %.9g $value($column)}] "  "]
    }
    if {$rows ne {}} {
        set lines [lrange $lines 0 $rows]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc figures {args} {
    global scratch
    set result [lochain::measure [chain::write [file join $scratch wave.dat] {*}$args]]
    return [lmap {name value} $result {list $name [format %.1f $value]}]
}

proc figure {name args} {
    global scratch
    set result [lochain::measure [chain::write [file join $scratch wave.dat] {*}$args]]
    return [format %.1f [dict get $result $name]]
}

# duty and skew with known answers

test lochain-duty-1 {a clean master LO has no duty error} -body {
    list [figure lo2_duty_ps] [figure lo2_skew_ps]
} -result {0.0 0.0}

test lochain-duty-2 {a long high time reads as a positive duty error} -body {
    list [figure lo2_duty_ps duty 3e-12] [figure lo2_duty_signed_ps duty 3e-12]
} -result {3.0 3.0}

test lochain-duty-3 {a short high time reads as a negative error of the same size} -body {
    list [figure lo2_duty_ps duty -2e-12] [figure lo2_duty_signed_ps duty -2e-12]
} -result {2.0 -2.0}

test lochain-skew-1 {a late positive gate reads as positive skew and no duty error} -body {
    list [figure lo2_skew_signed_ps skew 4e-12] [figure lo2_duty_ps skew 4e-12]
} -result {4.0 0.0}

test lochain-skew-2 {a late negative gate reads as negative skew} -body {
    list [figure lo2_skew_signed_ps skew -6e-12] [figure lo2_skew_ps skew -6e-12]
} -result {-6.0 6.0}

# top-gate delays, unequal in both orders

test lochain-delay-1 {each top gate is timed against its own opening edge} -body {
    list [figure td_loi_ps loi_delay 150e-12 loq_delay 120e-12] [figure td_loq_ps loi_delay 150e-12 loq_delay 120e-12]
} -result {150.0 120.0}

test lochain-delay-2 {the delays swap with the gates} -body {
    list [figure td_loi_ps loi_delay 120e-12 loq_delay 150e-12] [figure td_loq_ps loi_delay 120e-12 loq_delay 150e-12]
} -result {120.0 150.0}

test lochain-margin-1 {the edge margin is the smaller distance to a master crossing} -body {
    figure edge_margin_ps loi_delay 200e-12 loq_delay 140e-12
} -result 73.2

# bad input

test lochain-fail-1 {a missing column fails and names it} -body {
    lochain::measure [chain::write [file join $scratch nocolumn.dat] columns {time lo2_p lo2_n loi_p loi_n loq_p}]
} -returnCodes error -match glob -result "*missing column loq_n*"

test lochain-fail-2 {a truncated file fails} -body {
    lochain::measure [chain::write [file join $scratch short.dat] rows 600]
} -returnCodes error -match glob -result "*not 8 master periods*"

test lochain-fail-3 {a garbled line fails} -body {
    set path [chain::write [file join $scratch garbled.dat]]
    set channel [open $path a]
    puts $channel "2.9e-08 1.6 1.7 x 1.8 1.8 1.8"
    close $channel
    lochain::measure $path
} -returnCodes error -match glob -result "*not a number*"

test lochain-fail-4 {a missing file fails from the command line} -body {
    set status [catch {exec [info nameofexecutable] $post [file join $scratch nothing.dat]} output]
    list $status [string match "*cannot read waveform*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
