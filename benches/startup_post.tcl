package require Tcl 8.6

source [file join [file dirname [info script]] common.tcl]

namespace eval startup {
    variable ramp_end 10e-9
    variable master_period $::bench::master_period
    variable tolerance 0.01
    variable tail 5e-9
    variable lo_period [expr {1.0 / 915.2e6}]
    variable columns {time lo2_p lo2_n loi_p loi_n loq_p loq_n src_ip src_in src_qp src_qn}
}

proc startup::read_columns {path} {
    variable columns
    if {[catch {open $path r} channel]} {
        error "cannot read waveform $path: $channel"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$path: short file"
    }
    set names [lmap field [lindex $lines 0] {string tolower $field}]
    foreach column $columns {
        set index [lsearch -exact $names $column]
        if {$index < 0} {
            error "$path: missing column $column"
        }
        set position($column) $index
        set data($column) {}
    }
    set width [llength $names]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $width
                || [catch {::tcl::mathop::+ 0.0 {*}$line} sum] || $sum != $sum} {
            error "$path line $number: garbled row '[string range $line 0 79]'"
        }
        foreach column $columns {
            lappend data($column) [lindex $line $position($column)]
        }
    }
    return [array get data]
}

# crossings of positive - negative as {time direction} pairs
proc startup::crossings {time positive negative} {
    set result {}
    set before {}
    foreach t $time p $positive n $negative {
        set now [expr {$p - $n}]
        if {$before ne {} && ($before < 0) != ($now < 0)} {
            set at [expr {$t_before + ($t - $t_before) * $before / ($before - $now)}]
            lappend result $at [expr {$now < 0 ? -1 : 1}]
        }
        set before $now
        set t_before $t
    }
    return $result
}

# start of the last unbroken run of master periods that each hold one LOQ crossing
# in the high half and one LOI crossing in the low half
proc startup::quadrature_start {master loi loq} {
    set rising {}
    foreach {at direction} $master {
        if {$direction > 0} {
            lappend rising $at
        }
    }
    set start {}
    for {set k 0} {$k < [llength $rising] - 1} {incr k} {
        set from [lindex $rising $k]
        set to [lindex $rising [expr {$k + 1}]]
        set falling {}
        foreach {at direction} $master {
            if {$direction < 0 && $at > $from && $at < $to} {
                lappend falling $at
            }
        }
        set good [expr {[llength $falling] == 1}]
        if {$good} {
            set middle [lindex $falling 0]
            set high 0
            set low 0
            set stray 0
            foreach {at direction} $loq {
                if {$at >= $from && $at < $middle} {incr high} elseif {$at >= $middle && $at < $to} {incr stray}
            }
            foreach {at direction} $loi {
                if {$at >= $middle && $at < $to} {incr low} elseif {$at >= $from && $at < $middle} {incr stray}
            }
            set good [expr {$high == 1 && $low == 1 && $stray == 0}]
        }
        if {!$good} {
            set start {}
        } elseif {$start eq {}} {
            set start $from
        }
    }
    return $start
}

# mean over one output-LO period centred on each sample, so LO ripple on the sources is not read as motion
proc startup::smooth {time values} {
    variable lo_period
    set count [llength $values]
    set step [expr {([lindex $time end] - [lindex $time 0]) / ($count - 1)}]
    set half [expr {max(1, int(round($lo_period / $step / 2.0)))}]
    set width [expr {2 * $half + 1}]
    set sum [::tcl::mathop::+ 0.0 {*}[lrange $values 0 [expr {$width - 1}]]]
    set result [lrepeat $count {}]
    for {set n $half} {$n < $count - $half} {incr n} {
        lset result $n [expr {$sum / $width}]
        if {$n + $half + 1 < $count} {
            set sum [expr {$sum + [lindex $values [expr {$n + $half + 1}]] - [lindex $values [expr {$n - $half}]]}]
        }
    }
    return $result
}

proc startup::measure {path} {
    variable ramp_end
    variable master_period
    variable tolerance
    variable tail

    set data [read_columns $path]
    set time [dict get $data time]
    set end [lindex $time end]
    if {$end < $ramp_end + 20 * $master_period} {
        error "$path: the run ends at [expr {$end * 1e9}] ns, too short to judge"
    }

    set master [crossings $time [dict get $data lo2_p] [dict get $data lo2_n]]
    set loi [crossings $time [dict get $data loi_p] [dict get $data loi_n]]
    set loq [crossings $time [dict get $data loq_p] [dict get $data loq_n]]
    set quadrature [quadrature_start $master $loi $loq]
    set notes {}
    if {$quadrature eq {} || $quadrature > $end - 10 * $master_period} {
        lappend notes "the divider is not in quadrature at the end of the run"
        set quadrature $end
    }

    # a source has settled once its LO-period mean stays within 1 % of its final value
    set settled 0.0
    foreach column {src_ip src_in src_qp src_qn} {
        set values [smooth $time [dict get $data $column]]
        set final {}
        foreach t $time v $values {
            if {$v ne {} && $t >= $end - $tail} {
                lappend final $v
            }
        }
        set final [expr {[::tcl::mathop::+ 0.0 {*}$final] / [llength $final]}]
        set last_bad 0.0
        foreach t $time v $values {
            if {$v ne {} && abs($v - $final) > $tolerance * abs($final)} {
                set last_bad $t
            }
        }
        if {$last_bad > $end - $tail} {
            lappend notes "$column has not settled by the end of the run"
            set last_bad $end
        }
        puts [format "transconductor %s settles at %.2f ns to %.4f V" $column [expr {$last_bad * 1e9}] $final]
        set settled [expr {max($settled, $last_bad)}]
    }
    puts [format "divider in quadrature from %.2f ns" [expr {$quadrature * 1e9}]]
    foreach note $notes {
        puts "note: $note, so settle_ns is the run's length"
    }
    return [expr {(max($settled, $quadrature) - $ramp_end) * 1e9}]
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh benches/startup_post.tcl waveform"
        exit 2
    }
    if {[catch {startup::measure [lindex $::argv 0]} settle]} {
        puts stderr "startup_post.tcl: $settle"
        exit 1
    }
    puts [format "settle_ns = %.2f" $settle]
}
