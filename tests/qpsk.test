package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches qpsk.tcl]

# complex tones as a flat list i q i q ...; each tone is {frequency amplitude}
proc tones {count rate list} {
    set pi [expr {acos(-1.0)}]
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set i 0.0
        set q 0.0
        foreach {frequency amplitude} $list {
            set angle [expr {2.0 * $pi * $frequency * $n / $rate}]
            set i [expr {$i + $amplitude * cos($angle)}]
            set q [expr {$q + $amplitude * sin($angle)}]
        }
        lappend result $i $q
    }
    return $result
}

test fft-impulse {an impulse has a flat transform} -body {
    set transform [qpsk::fft [concat {1.0 0.0} [lrepeat 14 0.0]]]
    lsort -unique [lmap {re im} $transform {format %.6f [expr {hypot($re, $im)}]}]
} -result 1.000000

test fft-tone {a complex tone lands in its own bin with its length as gain} -body {
    set transform [qpsk::fft [tones 64 64.0 {5 1.0}]]
    set magnitudes [lmap {re im} $transform {expr {hypot($re, $im)}}]
    list [lsearch -exact $magnitudes [tcl::mathfunc::max {*}$magnitudes]] \
        [format %.6f [lindex $magnitudes 5]] [expr {[lindex $magnitudes 59] < 1e-9}]
} -result {5 64.000000 1}

test fft-length {a length that is not a power of two is refused} -body {
    qpsk::fft [lrepeat 24 0.0]
} -returnCodes error -match glob -result {*not a power of two*}

test acpr-known {an upper tone 40 dB below the main one reads -40 dBc} -body {
    set rate 16e6
    set data [tones 8192 $rate {0.25e6 1.0 2.1e6 0.01}]
    format %.1f [qpsk::acpr [qpsk::spectrum $data $rate 1024] 2e6 1e6]
} -result -40.0

test acpr-lower {the larger of the two adjacent channels is taken} -body {
    set rate 16e6
    set data [tones 8192 $rate {0.25e6 1.0 -1.9e6 0.1 2.1e6 0.01}]
    format %.1f [qpsk::acpr [qpsk::spectrum $data $rate 1024] 2e6 1e6]
} -result -20.0

test acpr-silent {a silent output is an error, not a low figure} -body {
    set rate 16e6
    qpsk::acpr [qpsk::spectrum [lrepeat 8192 0.0] $rate 1024] 2e6 1e6
} -returnCodes error -match glob -result {*no power in the main channel*}

test spectrum-short {a record shorter than one segment is refused} -body {
    qpsk::spectrum [tones 512 16e6 {0.1e6 1.0}] 16e6 1024
} -returnCodes error -match glob -result {*shorter than one segment*}

test rrc-shape {the pulse is symmetric with unit energy} -body {
    set taps [qpsk::rrc 0.35 16 24]
    set energy [tcl::mathop::+ {*}[lmap tap $taps {expr {$tap * $tap}}]]
    set asymmetry [tcl::mathfunc::max {*}[lmap a $taps b [lreverse $taps] {expr {abs($a - $b)}}]]
    list [llength $taps] [format %.9f $energy] [expr {$asymmetry < 1e-12}]
} -result {385 1.000000000 1}

test symbols-balanced {one PRBS9 period carries 256 ones and 255 zeros} -body {
    set stream [qpsk::symbols 511 0x1A5]
    set ones 0
    foreach value [lrange $stream 0 510] {
        if {$value > 0} {incr ones}
    }
    list [llength $stream] $ones
} -result {1022 256}

cleanupTests
