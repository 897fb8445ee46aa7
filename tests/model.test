package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odel-model-[pid]]
file delete -force $scratch
file mkdir $scratch

# one build, read by every test; a failed build fails them all
set amplitudes [dict create]
if {[catch {
    exec verilator --binary --timing -j 1 -Wno-fatal --Mdir $scratch -o model_terms --top-module model_terms \
        [file join $root model odel.sv] [file join $root tests cases model_terms.sv] 2>@1
    set output [exec [file join $scratch model_terms]]
} message]} {
    set build_error $message
} else {
    foreach line [split $output \n] {
        if {[regexp {^(on|off) (\d) (-?\d) (\S+) (\S+)$} $line -> state instance offset re im]} {
            dict set amplitudes $state $instance $offset [list $re $im]
        }
    }
}

proc amplitude {state instance offset} {
    if {[info exists ::build_error]} {
        error "model build or run failed: $::build_error"
    }
    # rounding residue prints as -0.000000
    string map {-0.000000 0.000000} [format "%.6f %.6f" {*}[dict get $::amplitudes $state $instance $offset]]
}
proc magnitude {state instance offset} {
    lassign [amplitude $state $instance $offset] re im
    expr {hypot($re, $im)}
}

# the tone is 0.3 V, x = 0.3 exp(j w t)
test model-gain {a x lands at the tone's own offset} -body {
    list [amplitude on 0 1] [amplitude on 0 -1]
} -result {{0.090000 0.030000} {0.000000 0.000000}}

test model-image {b conj(x) lands at the mirror offset} -body {
    list [amplitude on 1 -1] [amplitude on 1 1]
} -result {{0.006000 -0.003000} {0.000000 0.000000}}

test model-carrier {c is a constant} -body {
    amplitude on 2 0
} -result {0.001000 0.002000}

test model-im3 {d conj(x)^3 lands at three times the mirror offset} -body {
    list [amplitude on 3 -3] [amplitude on 3 -1]
} -result {{0.013500 0.006750} {0.000000 0.000000}}

test model-trim-inside {a code inside the window adds no image} -body {
    amplitude on 4 -1
} -result {0.000000 0.000000}

test model-trim-outside {a code past the window images as the I/Q timing of the overrun} -body {
    # code 5 moves both edges 90 ps, past the 60 ps margin, and the I edge 10 ps further
    set expected [expr {-20.0 * log10(tan(acos(-1.0) * 915.2e6 * 10e-12))}]
    set measured [expr {20.0 * log10([magnitude on 5 1] / [magnitude on 5 -1])}]
    expr {abs($measured - $expected) < 0.01}
} -result 1

test model-disabled {EN low silences every term} -body {
    set largest 0.0
    for {set instance 0} {$instance < 6} {incr instance} {
        foreach offset {1 -1 0 -3} {
            set largest [expr {max($largest, [magnitude off $instance $offset])}]
        }
    }
    set largest
} -result 0.0

file delete -force $scratch
cleanupTests
