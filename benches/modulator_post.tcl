package require Tcl 8.6

namespace eval modulator {
    variable fbb 14.3e6
    variable load_ohm 100.0
    variable lo_bin 64
    variable master_bin 128
    variable bins {wanted 65 image 63 carrier 64 cim3 61}
    variable spectrum_bins {56 72}
    variable settle_limit_v 5e-3
    variable step_tolerance 0.01
    variable gates {lo2_p lo2_n loi_p loi_n loq_p loq_n}
    variable columns {time vload vsup isup lo2_p lo2_n loi_p loi_n loq_p loq_n}
}

# ngspice writes node vectors as v(name)
proc modulator::column_name {field} {
    set name [string tolower $field]
    regexp {^v\((.*)\)$} $name -> name
    return $name
}

proc modulator::read_waveform {path} {
    variable columns

    if {[catch {open $path r} channel]} {
        error "cannot read waveform $path: $channel"
    }
    set text [read $channel]
    close $channel
    set lines [split $text \n]

    # header
    set header_line -1
    foreach line $lines {
        incr header_line
        if {[string trim $line] ne ""} {
            break
        }
    }
    set names [lmap field [regexp -all -inline {\S+} [lindex $lines $header_line]] {column_name $field}]
    if {[llength $names] == 0} {
        error "$path: empty file"
    }
    set width [llength $names]
    set indices {}
    foreach column $columns {
        set found [lsearch -all -exact $names $column]
        if {[llength $found] == 0} {
            error "$path: missing column $column (header has [join $names { }])"
        }
        if {[llength $found] > 1} {
            error "$path: column $column appears [llength $found] times"
        }
        lappend indices [lindex $found 0]
        set data($column) {}
    }

    # rows
    set line_number $header_line
    foreach line [lrange $lines [expr {$header_line + 1}] end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set where "$path line [expr {$line_number + 1}]"
        if {[catch {llength $line} count] || $count != $width} {
            error "$where: expected $width fields, found '[string range $line 0 79]'"
        }
        # one sum checks every field at once, the slow search runs only on a bad row
        if {[catch {::tcl::mathop::+ 0.0 {*}$line} sum] || abs($sum) == Inf} {
            foreach field $line name $names {
                if {![string is double -strict $field] || $field != $field || abs($field) == Inf} {
                    error "$where: column $name holds '$field', not a number"
                }
            }
            error "$where: fields do not add up to a finite number"
        }
        foreach column $columns index $indices {
            lappend data($column) [lindex $line $index]
        }
    }
    return [array get data]
}

# returns {count step}, leaving a repeated sample at start + period out of the count
proc modulator::frame {time} {
    variable fbb
    variable master_bin
    variable step_tolerance

    set period [expr {1.0 / $fbb}]
    set rows [llength $time]
    if {$rows < 2} {
        error "short file: $rows samples"
    }
    set first [lindex $time 0]
    set last [lindex $time end]
    set step [expr {($last - $first) / ($rows - 1)}]
    if {$step <= 0} {
        error "time does not increase from [lindex $time 0] to [lindex $time end]"
    }

    set previous $first
    foreach now [lrange $time 1 end] {
        set delta [expr {$now - $previous}]
        if {abs($delta - $step) > $step_tolerance * $step} {
            error [format "time step %.4g s at t = %.6g s differs from the mean step %.4g s by more than %g %%" \
                $delta $now $step [expr {$step_tolerance * 100}]]
        }
        set previous $now
    }

    set count $rows
    if {$last - $first > $period - 0.5 * $step} {
        incr count -1
    }
    set span [expr {$count * $step}]
    if {abs($span - $period) > $step} {
        error [format "window spans %.4f ns, not one baseband period of %.4f ns" \
            [expr {$span * 1e9}] [expr {$period * 1e9}]]
    }
    if {$count < 4 * $master_bin} {
        error "short file: $count samples in the window, at least [expr {4 * $master_bin}] are needed"
    }
    return [list $count $step]
}

# gates are compared over whole output-LO periods so that the LO swing averages out
proc modulator::settling {data count} {
    variable gates
    variable lo_bin
    variable settle_limit_v

    set length [expr {max(1, int(round(double($count) / $lo_bin)))}]
    set moved {}
    foreach gate $gates {
        set values [lrange [dict get $data $gate] 0 [expr {$count - 1}]]
        set start [expr {[::tcl::mathop::+ {*}[lrange $values 0 [expr {$length - 1}]]] / $length}]
        set end [expr {[::tcl::mathop::+ {*}[lrange $values end-[expr {$length - 1}] end]] / $length}]
        set shift [expr {$end - $start}]
        if {abs($shift) > $settle_limit_v} {
            lappend moved [format "%s moved %.2f mV" $gate [expr {$shift * 1e3}]]
        }
    }
    return $moved
}

# single-sided peak phasor per bin as {real imaginary}, cosine phase at the first sample
proc modulator::phasors {values bins} {
    set count [llength $values]
    set omega [expr {2.0 * acos(-1.0) / $count}]
    set cosines {}
    set sines {}
    for {set n 0} {$n < $count} {incr n} {
        lappend cosines [expr {cos($omega * $n)}]
        lappend sines [expr {sin($omega * $n)}]
    }

    set result {}
    foreach bin $bins {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $values {
            set real [expr {$real + $value * [lindex $cosines $index]}]
            set imaginary [expr {$imaginary - $value * [lindex $sines $index]}]
            set index [expr {($index + $bin) % $count}]
        }
        dict set result $bin [list [expr {2.0 * $real / $count}] [expr {2.0 * $imaginary / $count}]]
    }
    return $result
}

# single-sided peak amplitude per bin
proc modulator::amplitudes {values bins} {
    set result {}
    foreach {bin phasor} [phasors $values $bins] {
        dict set result $bin [expr {hypot([lindex $phasor 0], [lindex $phasor 1])}]
    }
    return $result
}

# an empty bin is floored at -270 dBm so that every ratio stays finite
proc modulator::dbm {amplitude} {
    variable load_ohm
    set watts [expr {max($amplitude * $amplitude / 2.0 / $load_ohm, 1e-30)}]
    return [expr {10.0 * log10($watts) + 30.0}]
}

# crossings of positive - negative as a flat list of {time direction}
# the window is one period, so the last sample is paired with the first
proc modulator::crossings {time positive negative count step} {
    set difference [lmap p [lrange $positive 0 [expr {$count - 1}]] n [lrange $negative 0 [expr {$count - 1}]] {
        expr {$p - $n}
    }]
    set result {}
    set before [lindex $difference end]
    set start [lindex $time [expr {$count - 1}]]
    foreach after $difference now [lrange $time 0 [expr {$count - 1}]] {
        if {($before < 0) != ($after < 0)} {
            set at [expr {$start + $step * $before / ($before - $after)}]
            if {$at >= [lindex $time 0] + $count * $step} {
                set at [expr {$at - $count * $step}]
            }
            lappend result $at [expr {$after < 0 ? -1 : 1}]
        }
        set before $after
        set start $now
    }
    return [lsort -real -stride 2 -index 0 $result]
}

# opening is the direction of the master crossing that starts the gate's own
# half-period; returns the margins, the delays after the opening crossing and the
# leads on the closing crossing, each a list over the gate's crossings
proc modulator::margins {master gate opening period} {
    set times {}
    set directions {}
    foreach {at direction} [lrange $master end-3 end] {
        lappend times [expr {$at - $period}]
        lappend directions $direction
    }
    foreach {at direction} $master {
        lappend times $at
        lappend directions $direction
    }
    foreach {at direction} [lrange $master 0 3] {
        lappend times [expr {$at + $period}]
        lappend directions $direction
    }

    set margins {}
    set delays {}
    set leads {}
    set j 0
    foreach {at direction} $gate {
        while {[lindex $times [expr {$j + 1}]] <= $at} {
            incr j
        }
        set opened [lindex $times $j]
        set closed [lindex $times [expr {$j + 1}]]
        set after_open [expr {$at - $opened}]
        set before_close [expr {$closed - $at}]
        if {[lindex $directions $j] == $opening} {
            lappend margins [expr {min($after_open, $before_close)}]
            lappend delays $after_open
            lappend leads $before_close
        } else {
            # wrong half-period: a late crossing belongs to the window before, an early one to the next
            lappend margins [expr {-min($after_open, $before_close)}]
            if {$after_open < $before_close} {
                lappend delays [expr {$at - [lindex $times [expr {$j - 1}]]}]
                lappend leads [expr {$opened - $at}]
            } else {
                lappend delays [expr {$at - $closed}]
                lappend leads [expr {[lindex $times [expr {$j + 2}]] - $at}]
            }
        }
    }
    return [list $margins $delays $leads]
}

# mean 20-80 % time of the differential edges, from the swing of positive - negative
proc modulator::edge_time {time positive negative count step} {
    set difference [lmap p [lrange $positive 0 [expr {$count - 1}]] n [lrange $negative 0 [expr {$count - 1}]] {
        expr {$p - $n}
    }]
    set level [expr {0.6 * ([tcl::mathfunc::max {*}$difference] - [tcl::mathfunc::min {*}$difference]) / 2.0}]
    set low [lmap value $difference {expr {$value + $level}}]
    set high [lmap value $difference {expr {$value - $level}}]
    set zeros [lrepeat $count 0.0]
    set lows [crossings $time $low $zeros $count $step]
    set highs [crossings $time $high $zeros $count $step]
    if {[llength $lows] == 0 || [llength $lows] != [llength $highs]} {
        error "differential edges without both 20 % and 80 % crossings"
    }
    # pair each crossing of one level with the nearest crossing of the other in the same direction,
    # counting distance around the window, which is one period, so an edge cut by its start stays whole
    set window [expr {$count * $step}]
    set times {}
    foreach {at direction} $lows {
        set best {}
        foreach {other sense} $highs {
            set distance [expr {abs($other - $at)}]
            set distance [expr {min($distance, $window - $distance)}]
            if {$sense == $direction && ($best eq {} || $distance < $best)} {
                set best $distance
            }
        }
        lappend times $best
    }
    return [mean $times]
}

proc modulator::mean {values} {
    expr {[::tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

proc modulator::measure {path} {
    variable bins
    variable spectrum_bins

    set data [read_waveform $path]
    set time [dict get $data time]
    lassign [frame $time] count step
    set period [expr {$count * $step}]

    set moved [settling $data $count]
    if {[llength $moved] > 0} {
        error "LO gates not settled over the window: [join $moved {, }]"
    }

    # spectrum of the load voltage
    lassign $spectrum_bins first_bin last_bin
    set spectrum_list {}
    for {set bin $first_bin} {$bin <= $last_bin} {incr bin} {
        lappend spectrum_list $bin
    }
    set load [lrange [dict get $data vload] 0 [expr {$count - 1}]]
    set phasor [phasors $load $spectrum_list]
    set amplitude {}
    foreach {bin value} $phasor {
        dict set amplitude $bin [expr {hypot([lindex $value 0], [lindex $value 1])}]
    }
    foreach {name bin} $bins {
        set power($name) [dbm [dict get $amplitude $bin]]
    }

    # image over wanted as a complex ratio, for paired runs of one deck
    lassign [dict get $phasor [dict get $bins wanted]] wanted_re wanted_im
    lassign [dict get $phasor [dict get $bins image]] image_re image_im
    set wanted_square [expr {$wanted_re * $wanted_re + $wanted_im * $wanted_im}]
    if {$wanted_square == 0.0} {
        error "no wanted tone, so the image has no reference"
    }
    set ratio_re [expr {($image_re * $wanted_re + $image_im * $wanted_im) / $wanted_square}]
    set ratio_im [expr {($image_im * $wanted_re - $image_re * $wanted_im) / $wanted_square}]

    # supply power
    set supply [lmap voltage [lrange [dict get $data vsup] 0 [expr {$count - 1}]] \
        current [lrange [dict get $data isup] 0 [expr {$count - 1}]] {
        expr {$voltage * $current}
    }]
    set power_mw [expr {[mean $supply] * 1e3}]

    # top-gate edges against the master LO
    set master [crossings $time [dict get $data lo2_p] [dict get $data lo2_n] $count $step]
    if {[llength $master] == 0} {
        error "no master-LO crossing (lo2_p - lo2_n) in the window"
    }
    foreach {phase opening} {loi -1 loq 1} {
        set gate [crossings $time [dict get $data ${phase}_p] [dict get $data ${phase}_n] $count $step]
        if {[llength $gate] == 0} {
            error "no $phase crossing (${phase}_p - ${phase}_n) in the window"
        }
        lassign [margins $master $gate $opening $period] margin($phase) delay($phase) lead($phase)
        set edge($phase) [edge_time $time [dict get $data ${phase}_p] [dict get $data ${phase}_n] $count $step]
    }
    set edge(lo2) [edge_time $time [dict get $data lo2_p] [dict get $data lo2_n] $count $step]

    set figures [list \
        irr_dbc [expr {$power(wanted) - $power(image)}] \
        pout_dbm $power(wanted) \
        carrier_dbc [expr {$power(carrier) - $power(wanted)}] \
        cim3_dbc [expr {$power(cim3) - $power(wanted)}] \
        power_mw $power_mw \
        edge_margin_ps [expr {min([tcl::mathfunc::min {*}$margin(loi)], [tcl::mathfunc::min {*}$margin(loq)]) * 1e12}] \
        edge_margin_loi_ps [expr {[tcl::mathfunc::min {*}$margin(loi)] * 1e12}] \
        edge_margin_loq_ps [expr {[tcl::mathfunc::min {*}$margin(loq)] * 1e12}] \
        td_loi_ps [expr {[mean $delay(loi)] * 1e12}] \
        td_loq_ps [expr {[mean $delay(loq)] * 1e12}] \
        lead_loi_ps [expr {[mean $lead(loi)] * 1e12}] \
        lead_loq_ps [expr {[mean $lead(loq)] * 1e12}] \
        edge_lo2_ps [expr {$edge(lo2) * 1e12}] \
        edge_top_ps [expr {max($edge(loi), $edge(loq)) * 1e12}] \
        image_re_ppm [expr {$ratio_re * 1e6}] \
        image_im_ppm [expr {$ratio_im * 1e6}]]
    set spectrum {}
    foreach bin $spectrum_list {
        lappend spectrum $bin [dbm [dict get $amplitude $bin]]
    }
    return [list $figures $spectrum]
}

proc modulator::report {result} {
    lassign $result figures spectrum
    set lines {}
    foreach {name value} $figures {
        set digits [expr {$name eq "power_mw" ? 3 : 2}]
        lappend lines [format "%s = %.*f" $name $digits $value]
    }
    foreach {bin level} $spectrum {
        lappend lines [format "spectrum %d fbb %.2f dBm" $bin $level]
    }
    return [join $lines \n]
}

proc modulator::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh benches/modulator_post.tcl waveform"
        exit 2
    }
    if {[catch {report [measure [lindex $arguments 0]]} text]} {
        puts stderr "modulator_post.tcl: [string map {\n { }} $text]"
        exit 1
    }
    puts $text
}

if {[info script] eq $::argv0} {
    modulator::main $::argv
}
