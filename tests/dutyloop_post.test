package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches dutyloop_post.tcl]
source $post

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odel-dutyloop-[pid]]
file mkdir $scratch

namespace eval loop {
    variable defaults {
        step 5e-12
        stop 50e-9
        settle_tau 2e-9
        startup_error 20e-3
        zeta 0.5
        natural 1e9
        swing 30e-3
        ripple 5e-3
        columns {time sense_p sense_n control}
    }
}

# sensed error decays from power-up, then the positive sense node steps like a
# second-order loop, with LO-rate ripple on both nodes
proc loop::write {path args} {
    variable defaults
    set options [dict merge $defaults $args]
    dict with options {}

    set master [expr {1.0 / 1830.4e6}]
    set two_pi [expr {2.0 * acos(-1.0)}]
    set damped [expr {$natural * sqrt(1.0 - min($zeta, 0.999) ** 2)}]
    set lines [list [join $columns "  "]]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        set ripple_now [expr {$ripple * sin($two_pi * $t / $master)}]
        set error [expr {$startup_error * exp(-$t / $settle_tau)}]
        set follow 0.0
        if {$t > 30e-9} {
            set tau [expr {$t - 30e-9}]
            set follow [expr {$swing * (1.0 - exp(-$zeta * $natural * $tau) * (cos($damped * $tau) \
                + $zeta * $natural / $damped * sin($damped * $tau)))}]
        }
        set value(time) $t
        set value(sense_p) [expr {0.9 + $error + $follow + $ripple_now}]
        set value(sense_n) [expr {0.9 + $ripple_now}]
        set value(control) 1.0
        lappend lines [join [lmap column $columns {format %.9g $value($column)}] "  "]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc figure {name args} {
    global scratch
    set result [dutyloop::measure [loop::write [file join $scratch loop.dat] {*}$args]]
    return [dict get $result $name]
}

# known answers

# the post averages whole master periods, which shaves a point or two off a fast peak

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

test dutyloop-margin-1 {a damping of 0.5 reads as 16 % overshoot and 52 degrees} -body {
    list [near [figure loop_overshoot_pct] 16.3 1.5] [near [figure loop_phase_margin_deg] 51.8 1.5]
} -result {1 1}

test dutyloop-margin-2 {a damping of 0.25 reads as 44 % overshoot and 28 degrees} -body {
    list [near [figure loop_overshoot_pct zeta 0.25] 44.4 2.0] [near [figure loop_phase_margin_deg zeta 0.25] 28.0 1.5]
} -result {1 1}

test dutyloop-margin-3 {a loop without overshoot reads as 76 degrees, the critically damped loop} -body {
    format %.0f [figure loop_phase_margin_deg zeta 1.5]
} -result 76

test dutyloop-step-1 {the step is read with its sign} -body {
    list [format %.0f [figure loop_step_mv]] [format %.0f [figure loop_step_mv swing -20e-3]]
} -result {30 -20}

# the band is judged on whole master periods of 0.55 ns

test dutyloop-startup-1 {an error decaying from 20 mV with 2 ns leaves the 2 mV band after 4.6 ns} -body {
    near [figure loop_startup_ns] 4.6 0.55
} -result 1

test dutyloop-startup-2 {a decay twice as slow starts up twice as late} -body {
    near [figure loop_startup_ns settle_tau 4e-9] 9.2 0.55
} -result 1

# bad input

test dutyloop-fail-1 {a loop that does not follow the step fails} -body {
    figure loop_phase_margin_deg swing 1e-3
} -returnCodes error -match glob -result "*the loop does not follow"

test dutyloop-fail-2 {a missing column fails and names it} -body {
    dutyloop::measure [loop::write [file join $scratch nocolumn.dat] columns {time sense_p sense_n}]
} -returnCodes error -match glob -result "*missing column control*"

test dutyloop-fail-3 {a run cut short fails} -body {
    figure loop_phase_margin_deg stop 35e-9
} -returnCodes error -match glob -result "short file*"

test dutyloop-fail-4 {a missing file fails from the command line} -body {
    set status [catch {exec [info nameofexecutable] $post [file join $scratch nothing.dat]} output]
    list $status [string match "*cannot read waveform*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
