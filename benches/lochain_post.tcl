package require Tcl 8.6

source [file join [file dirname [info script]] modulator_post.tcl]
source [file join [file dirname [info script]] common.tcl]

namespace eval lochain {
    variable master_period $::bench::master_period
    variable master_periods 8
}

proc lochain::measure {path} {
    variable master_period
    variable master_periods

    set modulator::columns {time lo2_p lo2_n loi_p loi_n loq_p loq_n}
    set data [modulator::read_waveform $path]
    set time [dict get $data time]
    set rows [llength $time]
    if {$rows < 100} {
        error "short file: $rows samples"
    }
    set step [expr {([lindex $time end] - [lindex $time 0]) / ($rows - 1)}]
    set window [expr {$master_periods * $master_period}]

    # the last sample repeats the first one period on
    set count $rows
    if {[lindex $time end] - [lindex $time 0] > $window - 0.5 * $step} {
        incr count -1
    }
    if {abs($count * $step - $window) > $step} {
        error [format "window spans %.4f ns, not %d master periods" [expr {$count * $step * 1e9}] $master_periods]
    }

    # master-LO high time from the differential crossings
    set master [modulator::crossings $time [dict get $data lo2_p] [dict get $data lo2_n] $count $step]
    if {[llength $master] != 4 * $master_periods} {
        error "[expr {[llength $master] / 2}] master-LO crossings in the window, expected [expr {2 * $master_periods}]"
    }
    set high {}
    set rises {}
    set falls {}
    foreach {at direction} $master {
        if {$direction > 0} {
            lappend rises $at
        } else {
            lappend falls $at
        }
    }
    foreach rise $rises {
        set next {}
        foreach fall $falls {
            set span [expr {$fall - $rise}]
            if {$span < 0} {
                set span [expr {$span + $window}]
            }
            if {$next eq {} || $span < $next} {
                set next $span
            }
        }
        lappend high $next
    }
    set duty_error [expr {[modulator::mean $high] - $master_period / 2.0}]

    # skew of the two master-LO gates, each timed at its own mean level; a late positive
    # side against the negative one on both edges shifts the rising and falling
    # commutations apart even when the differential crossings sit half a period apart
    set lo2_p [lrange [dict get $data lo2_p] 0 [expr {$count - 1}]]
    set lo2_n [lrange [dict get $data lo2_n] 0 [expr {$count - 1}]]
    set level_p [lrepeat $count [modulator::mean $lo2_p]]
    set level_n [lrepeat $count [modulator::mean $lo2_n]]
    set single_p [modulator::crossings $time $lo2_p $level_p $count $step]
    set single_n [modulator::crossings $time $lo2_n $level_n $count $step]
    if {[llength $single_p] != 4 * $master_periods || [llength $single_n] != 4 * $master_periods} {
        error "master-LO gates do not cross their mean levels twice a period"
    }
    set skews {}
    foreach {at direction} $single_p {
        set nearest {}
        foreach {other sense} $single_n {
            set distance [expr {$at - $other}]
            set distance [expr {$distance - $window * round($distance / $window)}]
            if {$sense == -$direction && ($nearest eq {} || abs($distance) < abs($nearest))} {
                set nearest $distance
            }
        }
        lappend skews $nearest
    }
    set skew [modulator::mean $skews]

    # top-gate crossings against the master-LO crossings that open their windows
    foreach {phase opening} {loi -1 loq 1} {
        set gate [modulator::crossings $time [dict get $data ${phase}_p] [dict get $data ${phase}_n] $count $step]
        if {[llength $gate] != 2 * $master_periods} {
            error "[expr {[llength $gate] / 2}] $phase crossings in the window, expected $master_periods"
        }
        lassign [modulator::margins $master $gate $opening $window] margin($phase) delay($phase)
        set edge($phase) [modulator::edge_time $time [dict get $data ${phase}_p] [dict get $data ${phase}_n] $count $step]
    }
    set edge(lo2) [modulator::edge_time $time [dict get $data lo2_p] [dict get $data lo2_n] $count $step]

    return [list \
        lo2_duty_ps [expr {abs($duty_error) * 1e12}] \
        lo2_duty_signed_ps [expr {$duty_error * 1e12}] \
        lo2_skew_ps [expr {abs($skew) * 1e12}] \
        lo2_skew_signed_ps [expr {$skew * 1e12}] \
        lo2_high_spread_ps [expr {([tcl::mathfunc::max {*}$high] - [tcl::mathfunc::min {*}$high]) * 1e12}] \
        td_loi_ps [expr {[modulator::mean $delay(loi)] * 1e12}] \
        td_loq_ps [expr {[modulator::mean $delay(loq)] * 1e12}] \
        edge_margin_ps [expr {min([tcl::mathfunc::min {*}$margin(loi)], [tcl::mathfunc::min {*}$margin(loq)]) * 1e12}] \
        edge_lo2_ps [expr {$edge(lo2) * 1e12}] \
        edge_top_ps [expr {max($edge(loi), $edge(loq)) * 1e12}]]
}

if {[info script] eq $::argv0} {
    bench::post_main lochain_post.tcl lochain::measure $::argv
}
