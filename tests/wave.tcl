# synthetic modulator waveforms for the post and the benches that run it

namespace eval wave {
    variable period [expr {1.0 / 14.3e6}]
    variable master [expr {1.0 / 14.3e6 / 128}]
    variable defaults {
        samples 4096
        start 25e-9
        repeat_last 1
        tones {65 {0.2 0.3}}
        offset 0.0
        vsup {1.8 0.0 3}
        isup {0.012 0.0 3}
        master_phase -3e-12
        loi_delay 100e-12
        loq_delay 200e-12
        loi_moves {}
        loq_moves {}
        lo2_flat 0
        rise 60e-12
        lo2_rise {}
        loi_rise {}
        loq_rise {}
        drift {}
        columns {time vload vsup isup lo2_p lo2_n loi_p loi_n loq_p loq_n}
        header {}
    }
}

proc wave::db {ratio} {
    expr {pow(10.0, $ratio / 20.0)}
}

# master-LO crossings as {time direction} pairs
proc wave::master_edges {options} {
    variable master
    set start [dict get $options start]
    set phase [dict get $options master_phase]
    set edges {}
    for {set m -3} {$m <= 131} {incr m} {
        set rising [expr {$start + $phase + $m * $master}]
        lappend edges [list $rising 1] [list [expr {$rising + $master / 2.0}] -1]
    }
    return $edges
}

# top-gate crossings after the master crossings of one direction
proc wave::gate_edges {options opening delay moves} {
    variable master
    set start [dict get $options start]
    set phase [dict get $options master_phase]
    set edges {}
    for {set m -3} {$m <= 131} {incr m} {
        set from [expr {$start + $phase + $m * $master + ($opening < 0 ? $master / 2.0 : 0.0)}]
        set shift [expr {[dict exists $moves $m] ? [dict get $moves $m] : $delay}]
        lappend edges [list [expr {$from + $shift}] [expr {$m % 2 == 0 ? 1 : -1}]]
    }
    return [lsort -real -index 0 $edges]
}

# trapezoidal wave of +-1 through the crossings
proc wave::square {times edges rise} {
    set half [expr {$rise / 2.0}]
    set values {}
    set j 0
    set last [expr {[llength $edges] - 1}]
    foreach t $times {
        while {$j < $last && [lindex $edges $j+1 0] <= $t} {
            incr j
        }
        lassign [lindex $edges $j] at level
        lassign [lindex $edges $j+1] next next_level
        if {$t - $at < $half} {
            lappend values [expr {$level * ($t - $at) / $half}]
        } elseif {$next - $t < $half} {
            lappend values [expr {$next_level * ($t - $next) / $half}]
        } else {
            lappend values [expr {double($level)}]
        }
    }
    return $values
}

proc wave::write {path args} {
    variable defaults
    variable period
    set options [dict merge $defaults $args]
    dict with options {}

    set rows [expr {$repeat_last ? $samples + 1 : $samples}]
    set step [expr {$period / $samples}]
    set two_pi [expr {2.0 * acos(-1.0)}]
    set times {}
    for {set n 0} {$n < $rows} {incr n} {
        lappend times [expr {$start + $n * $step}]
    }

    foreach name {lo2_rise loi_rise loq_rise} {
        if {[set $name] eq {}} {
            set $name $rise
        }
    }
    set master_wave [square $times [master_edges $options] $lo2_rise]
    if {$lo2_flat} {
        set master_wave [lrepeat $rows 0.5]
    }
    set loi_wave [square $times [gate_edges $options -1 $loi_delay $loi_moves] $loi_rise]
    set loq_wave [square $times [gate_edges $options 1 $loq_delay $loq_moves] $loq_rise]

    set lines [list [join [lmap column $columns {
        expr {[dict exists $header $column] ? [dict get $header $column] : $column}
    }] "  "]]
    for {set n 0} {$n < $rows} {incr n} {
        set t [lindex $times $n]
        set fraction [expr {double($n) / $samples}]
        set value(time) $t
        set load $offset
        foreach {bin tone} $tones {
            lassign $tone amplitude phi
            set load [expr {$load + $amplitude * cos($two_pi * $bin * $fraction + $phi)}]
        }
        set value(vload) $load
        lassign $vsup dc ripple bin
        set value(vsup) [expr {$dc + $ripple * cos($two_pi * $bin * $fraction)}]
        lassign $isup dc ripple bin
        set value(isup) [expr {$dc + $ripple * cos($two_pi * $bin * $fraction)}]
        set s [lindex $master_wave $n]
        set value(lo2_p) [expr {1.6 + 0.15 * $s}]
        set value(lo2_n) [expr {1.6 - 0.15 * $s}]
        set s [lindex $loi_wave $n]
        set value(loi_p) [expr {1.8 + 0.15 * $s}]
        set value(loi_n) [expr {1.8 - 0.15 * $s}]
        set s [lindex $loq_wave $n]
        set value(loq_p) [expr {1.8 + 0.15 * $s}]
        set value(loq_n) [expr {1.8 - 0.15 * $s}]
        foreach {gate volts} $drift {
            set value($gate) [expr {$value($gate) + $volts * $fraction}]
        }
        set value(extra) [expr {0.3 + 0.15 * sin($two_pi * 1 * $fraction)}]
        lappend lines [join [lmap column $columns {format "% .8e" $value($column)}] "  "]
    }

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
