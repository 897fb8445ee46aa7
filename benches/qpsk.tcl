# filtered QPSK through the model

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval qpsk {
    variable symbol_rate 1e6
    variable oversampling 16
    variable rolloff 0.35
    variable span 24
    variable symbols 2048
    variable seed 0x1A5
    variable peak_v 0.3
    variable segment 1024
    variable spacing 2e6
    variable bandwidth 1e6
}

# PRBS9, x^9 + x^5 + 1, two bits a symbol
proc qpsk::symbols {count seed} {
    set state $seed
    set result {}
    set scale [expr {sqrt(0.5)}]
    for {set n 0} {$n < $count} {incr n} {
        set bits {}
        foreach _ {1 2} {
            set bit [expr {(($state >> 8) ^ ($state >> 4)) & 1}]
            set state [expr {(($state << 1) | $bit) & 0x1FF}]
            lappend bits $bit
        }
        lassign $bits first second
        lappend result [expr {$first ? $scale : -$scale}] [expr {$second ? $scale : -$scale}]
    }
    return $result
}

# root-raised cosine over span symbols, Blackman-windowed, unit energy
proc qpsk::rrc {rolloff oversampling span} {
    set pi [expr {acos(-1.0)}]
    set length [expr {$span * $oversampling + 1}]
    set middle [expr {($length - 1) / 2}]
    set taps {}
    for {set n 0} {$n < $length} {incr n} {
        set t [expr {double($n - $middle) / $oversampling}]
        if {$t == 0} {
            set h [expr {1.0 - $rolloff + 4.0 * $rolloff / $pi}]
        } elseif {abs(abs($t) - 1.0 / (4.0 * $rolloff)) < 1e-9} {
            set h [expr {$rolloff / sqrt(2.0) * ((1.0 + 2.0 / $pi) * sin($pi / (4.0 * $rolloff))
                + (1.0 - 2.0 / $pi) * cos($pi / (4.0 * $rolloff)))}]
        } else {
            set h [expr {(sin($pi * $t * (1.0 - $rolloff)) + 4.0 * $rolloff * $t * cos($pi * $t * (1.0 + $rolloff)))
                / ($pi * $t * (1.0 - pow(4.0 * $rolloff * $t, 2)))}]
        }
        set window [expr {0.42 - 0.5 * cos(2.0 * $pi * $n / ($length - 1)) + 0.08 * cos(4.0 * $pi * $n / ($length - 1))}]
        lappend taps [expr {$h * $window}]
    }
    set energy [::tcl::mathop::+ {*}[lmap tap $taps {expr {$tap * $tap}}]]
    return [lmap tap $taps {expr {$tap / sqrt($energy)}}]
}

# complex baseband as a flat list i q i q ...
proc qpsk::baseband {} {
    variable symbols
    variable seed
    variable rolloff
    variable oversampling
    variable span
    variable peak_v

    set stream [symbols $symbols $seed]
    set taps [rrc $rolloff $oversampling $span]
    set tap_count [llength $taps]
    set length [expr {$symbols * $oversampling}]
    set upsampled_i [lrepeat $length 0.0]
    set upsampled_q [lrepeat $length 0.0]
    set n 0
    foreach {i q} $stream {
        lset upsampled_i [expr {$n * $oversampling}] $i
        lset upsampled_q [expr {$n * $oversampling}] $q
        incr n
    }

    # circular convolution, so the record is one period of a repeating stream
    set result {}
    set peak 0.0
    for {set k 0} {$k < $length} {incr k} {
        set sum_i 0.0
        set sum_q 0.0
        for {set m [expr {$k % $oversampling}]} {$m < $tap_count} {incr m $oversampling} {
            set index [expr {($k - $m) % $length}]
            set tap [lindex $taps $m]
            set sum_i [expr {$sum_i + $tap * [lindex $upsampled_i $index]}]
            set sum_q [expr {$sum_q + $tap * [lindex $upsampled_q $index]}]
        }
        lappend result $sum_i $sum_q
        set peak [expr {max($peak, hypot($sum_i, $sum_q))}]
    }
    set scale [expr {$peak_v / $peak}]
    return [lmap value $result {expr {$value * $scale}}]
}

# radix-2 FFT of a flat list re im re im ...
proc qpsk::fft {data} {
    set count [expr {[llength $data] / 2}]
    set bits [expr {int(round(log($count) / log(2)))}]
    if {(1 << $bits) != $count} {
        error "FFT length $count is not a power of two"
    }
    set ordered [lrepeat [expr {2 * $count}] 0.0]
    for {set n 0} {$n < $count} {incr n} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($n >> $b) & 1)}]
        }
        lset ordered [expr {2 * $reversed}] [lindex $data [expr {2 * $n}]]
        lset ordered [expr {2 * $reversed + 1}] [lindex $data [expr {2 * $n + 1}]]
    }
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos(-2.0 * $pi * $k / $size)}]
            set wi [expr {sin(-2.0 * $pi * $k / $size)}]
            for {set start 0} {$start < $count} {incr start $size} {
                set top [expr {2 * ($start + $k)}]
                set bottom [expr {2 * ($start + $k + $half)}]
                set br [lindex $ordered $bottom]
                set bi [lindex $ordered [expr {$bottom + 1}]]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $ordered $top]
                set ai [lindex $ordered [expr {$top + 1}]]
                lset ordered $top [expr {$ar + $tr}]
                lset ordered [expr {$top + 1}] [expr {$ai + $ti}]
                lset ordered $bottom [expr {$ar - $tr}]
                lset ordered [expr {$bottom + 1}] [expr {$ai - $ti}]
            }
        }
    }
    return $ordered
}

# averaged power spectrum, Blackman-Harris segments with half overlap; returns
# {frequency power ...} with frequency from -fs/2 upwards
proc qpsk::spectrum {data rate segment} {
    set pi [expr {acos(-1.0)}]
    set window {}
    for {set n 0} {$n < $segment} {incr n} {
        set x [expr {2.0 * $pi * $n / $segment}]
        lappend window [expr {0.35875 - 0.48829 * cos($x) + 0.14128 * cos(2 * $x) - 0.01168 * cos(3 * $x)}]
    }
    set count [expr {[llength $data] / 2}]
    if {$count < $segment} {
        error "record of $count samples is shorter than one segment of $segment"
    }
    set power [lrepeat $segment 0.0]
    set segments 0
    for {set start 0} {$start + $segment <= $count} {incr start [expr {$segment / 2}]} {
        set piece {}
        for {set n 0} {$n < $segment} {incr n} {
            set w [lindex $window $n]
            lappend piece [expr {$w * [lindex $data [expr {2 * ($start + $n)}]]}] \
                [expr {$w * [lindex $data [expr {2 * ($start + $n) + 1}]]}]
        }
        set transform [fft $piece]
        for {set k 0} {$k < $segment} {incr k} {
            lset power $k [expr {[lindex $power $k] + [lindex $transform [expr {2 * $k}]] ** 2
                + [lindex $transform [expr {2 * $k + 1}]] ** 2}]
        }
        incr segments
    }
    set result {}
    for {set k [expr {-$segment / 2}]} {$k < $segment / 2} {incr k} {
        lappend result [expr {double($k) * $rate / $segment}] \
            [expr {[lindex $power [expr {$k % $segment}]] / $segments}]
    }
    return $result
}

proc qpsk::band_power {spectrum low high} {
    set sum 0.0
    foreach {frequency power} $spectrum {
        if {$frequency >= $low && $frequency < $high} {
            set sum [expr {$sum + $power}]
        }
    }
    return $sum
}

# larger adjacent channel over the main channel, in dB
proc qpsk::acpr {spectrum spacing bandwidth} {
    set half [expr {$bandwidth / 2.0}]
    set main [band_power $spectrum -$half $half]
    if {$main <= 0} {
        error "no power in the main channel"
    }
    set upper [band_power $spectrum [expr {$spacing - $half}] [expr {$spacing + $half}]]
    set lower [band_power $spectrum [expr {-$spacing - $half}] [expr {-$spacing + $half}]]
    return [expr {10.0 * log10(max(max($upper, $lower), 1e-30 * $main) / $main)}]
}

proc qpsk::main {arguments} {
    variable symbol_rate
    variable oversampling
    variable segment
    variable spacing
    variable bandwidth

    global env
    set root [pwd]
    if {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } elseif {[llength $arguments] == 1} {
        set dir [file normalize [lindex $arguments 0]]
    } else {
        puts stderr "usage: tclsh benches/qpsk.tcl folder (or run under signoff)"
        exit 2
    }
    file mkdir $dir

    if {[catch {bench::frozen_code [file join $root trim/frozen.spice]} frozen]} {
        puts stderr "qpsk: $frozen"
        exit 2
    }

    # baseband
    set data [baseband]
    set handle [open [file join $dir baseband.txt] w]
    foreach {i q} $data {
        puts $handle [format "%.12e %.12e" $i $q]
    }
    close $handle

    # the model in Verilator
    set build [file join $dir verilator]
    file delete -force $build
    if {[catch {exec verilator --binary --timing -j 1 -Wno-fatal --Mdir $build -o qpsk_tb \
            --top-module qpsk_tb -GTRIM_CODE=$frozen \
            [file join $root model/odel.sv] [file join $root benches/qpsk_tb.sv] \
            > [file join $dir build.log] 2>@1} message]} {
        puts stderr "qpsk: Verilator build failed, see build.log"
        exit 1
    }
    cd $dir
    set status [catch {exec [file join $build qpsk_tb]} output]
    cd $root
    if {$status} {
        puts stderr "qpsk: the model run failed: $output"
        exit 1
    }

    # output spectrum
    set handle [open [file join $dir output.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set output {}
    foreach line $lines {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            puts stderr "qpsk: unparsed model output line '$line'"
            exit 1
        }
        lappend output {*}$line
    }
    if {[llength $output] != [llength $data]} {
        puts stderr "qpsk: the model returned [expr {[llength $output] / 2}] samples for [expr {[llength $data] / 2}]"
        exit 1
    }
    set rate [expr {$symbol_rate * $oversampling}]
    set spectrum [spectrum $output $rate $segment]
    set input_spectrum [spectrum $data $rate $segment]

    # each spectrum against its own peak
    set peak [tcl::mathfunc::max {*}[lmap {frequency power} $spectrum {set power}]]
    set input_peak [tcl::mathfunc::max {*}[lmap {frequency power} $input_spectrum {set power}]]
    set handle [open [file join $dir qpsk_spectrum.dat] w]
    puts $handle "offset_mhz output_db input_db"
    foreach {frequency power} $spectrum {- input} $input_spectrum {
        puts $handle [format "%.4f %.2f %.2f" [expr {$frequency / 1e6}] \
            [expr {10.0 * log10(max($power, 1e-30) / $peak)}] [expr {10.0 * log10(max($input, 1e-30) / $input_peak)}]]
    }
    close $handle

    puts [format "input_acpr_dbc = %.2f" [acpr $input_spectrum $spacing $bandwidth]]
    puts [format "acpr_dbc = %.2f" [acpr $spectrum $spacing $bandwidth]]
}

if {[info script] eq $::argv0} {
    qpsk::main $::argv
}
