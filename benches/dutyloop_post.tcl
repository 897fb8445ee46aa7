package require Tcl 8.6

source [file join [file dirname [info script]] modulator_post.tcl]
source [file join [file dirname [info script]] common.tcl]

namespace eval dutyloop {
    variable master_period $::bench::master_period
    variable step_time 30e-9
    variable settle_band 2e-3
}

# mean of each whole master period, so that the LO ripple drops out
proc dutyloop::period_means {time values} {
    variable master_period
    set sums {}
    set counts {}
    foreach t $time v $values {
        set k [expr {int($t / $master_period)}]
        while {[llength $sums] <= $k} {
            lappend sums 0.0
            lappend counts 0
        }
        lset sums $k [expr {[lindex $sums $k] + $v}]
        lset counts $k [expr {[lindex $counts $k] + 1}]
    }
    set means {}
    foreach s $sums c $counts {
        lappend means [expr {$c > 0 ? $s / $c : 0.0}]
    }
    # the last period is cut by the end of the run
    return [lrange $means 0 end-1]
}

# phase margin of the second-order loop with the same overshoot
proc dutyloop::phase_margin {overshoot} {
    if {$overshoot <= 1e-3} {
        set zeta 1.0
    } else {
        set l [expr {log($overshoot)}]
        set zeta [expr {min(1.0, -$l / sqrt(acos(-1) ** 2 + $l ** 2))}]
    }
    set root [expr {sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)}]
    return [expr {atan(2 * $zeta / $root) * 180 / acos(-1)}]
}

proc dutyloop::measure {path} {
    variable master_period
    variable step_time
    variable settle_band

    set modulator::columns {time sense_p sense_n control}
    set data [modulator::read_waveform $path]
    set time [dict get $data time]
    set error [lmap p [dict get $data sense_p] n [dict get $data sense_n] {expr {$p - $n}}]
    set follow [period_means $time [dict get $data sense_p]]
    set error [period_means $time $error]
    set first [expr {int($step_time / $master_period)}]
    if {[llength $follow] < $first + 20} {
        error "short file: [llength $follow] master periods"
    }

    # settling from power-up: the last period before the step outside the band around the pre-step error
    set before [expr {([lindex $error $first-1] + [lindex $error $first-2] + [lindex $error $first-3]) / 3.0}]
    set startup 0
    for {set k 0} {$k < $first} {incr k} {
        if {abs([lindex $error $k] - $before) > $settle_band} {
            set startup [expr {($k + 1) * $master_period}]
        }
    }

    # step response of the positive sense node, which follows the negative one
    set initial [expr {([lindex $follow $first-1] + [lindex $follow $first-2]) / 2.0}]
    set final [modulator::mean [lrange $follow end-5 end]]
    set swing [expr {$final - $initial}]
    if {abs($swing) < 5e-3} {
        error [format "the positive sense node moved %.2f mV after the step, the loop does not follow" [expr {$swing * 1e3}]]
    }
    set peak 0.0
    set settle 0
    set k $first
    foreach value [lrange $follow $first end] {
        set excess [expr {($value - $final) / $swing}]
        set peak [expr {max($peak, $excess)}]
        if {abs($value - $final) > 0.1 * abs($swing)} {
            set settle [expr {($k + 1) * $master_period - $step_time}]
        }
        incr k
    }
    return [list \
        loop_step_mv [expr {$swing * 1e3}] \
        loop_overshoot_pct [expr {$peak * 100}] \
        loop_phase_margin_deg [phase_margin $peak] \
        loop_settle_ns [expr {$settle * 1e9}] \
        loop_startup_ns [expr {$startup * 1e9}] \
        loop_error_mv [expr {$before * 1e3}]]
}

if {[info script] eq $::argv0} {
    bench::post_main dutyloop_post.tcl dutyloop::measure $::argv
}
