package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches startup_post.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odel-startup-[pid]]
file mkdir $scratch

# a synthetic start-up: master LO from zero, divider in quadrature from quadrature_at
# (never when empty), each source 0.4 V until its settle time and 0.3 V after
proc write_startup {name quadrature_at settle_times {end 130e-9} {ripple 0.0}} {
    global scratch
    set master [expr {1.0 / 1830.4e6}]
    set step 2e-12
    set pi [expr {acos(-1.0)}]
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel "time vsup lo2_p lo2_n loi_p loi_n loq_p loq_n src_ip src_in src_qp src_qn"
    set rows [expr {int(round($end / $step))}]
    for {set n 0} {$n <= $rows} {incr n} {
        set t [expr {$n * $step}]
        set lo2 [expr {0.3 * sin(2.0 * $pi * $t / $master)}]
        if {$quadrature_at eq {} || $t < $quadrature_at} {
            set loi 0.3
            set loq 0.3
        } else {
            set u [expr {$t - $quadrature_at}]
            set loq [expr {0.3 * cos($pi * ($u + $master / 4.0) / $master)}]
            set loi [expr {0.3 * cos($pi * ($u - $master / 4.0) / $master)}]
        }
        set sources {}
        foreach settle $settle_times {
            lappend sources [expr {($t < $settle ? 0.4 : 0.3) + $ripple * sin(2.0 * $pi * $t / $master)}]
        }
        puts $channel [join [list $t 1.8 [expr {1.5 + $lo2}] [expr {1.5 - $lo2}] \
            [expr {1.8 + $loi}] [expr {1.8 - $loi}] [expr {1.8 + $loq}] [expr {1.8 - $loq}] {*}$sources]]
    }
    close $channel
    return $path
}

proc settle {path} {
    # the measurement prints its detail lines, which the test does not need
    rename ::puts ::real_puts
    proc ::puts {args} {}
    try {
        return [startup::measure $path]
    } finally {
        rename ::puts {}
        rename ::real_puts ::puts
    }
}

set master [expr {1.0 / 1830.4e6}]

# the sources are averaged over one output-LO period, so a step settles within half a period of its time
proc near {value expected} {
    expr {abs($value - $expected) < 0.6 ? "ok" : "got $value, expected $expected"}
}

test startup-1 {the latest source sets the figure} -body {
    near [settle [write_startup a.dat [expr {40 * $master}] {30e-9 35e-9 50e-9 20e-9}]] 40.0
} -result ok

test startup-2 {the same sources in the other order} -body {
    near [settle [write_startup b.dat [expr {40 * $master}] {50e-9 20e-9 35e-9 30e-9}]] 40.0
} -result ok

test startup-3 {a late divider sets the figure} -body {
    format %.2f [settle [write_startup c.dat [expr {100 * $master}] {30e-9 20e-9 20e-9 20e-9}]]
} -result [format %.2f [expr {(100 * $master - 10e-9) * 1e9}]]

test startup-10 {LO ripple on a settled source is not read as motion} -body {
    near [settle [write_startup r.dat [expr {40 * $master}] {30e-9 35e-9 50e-9 20e-9} 130e-9 0.005]] 40.0
} -result ok

test startup-4 {a divider that never runs in quadrature gives the run's length} -body {
    format %.2f [settle [write_startup d.dat {} {20e-9 20e-9 20e-9 20e-9}]]
} -result 120.00

test startup-5 {a source still moving at the end gives the run's length} -body {
    format %.2f [settle [write_startup e.dat [expr {40 * $master}] {20e-9 20e-9 128e-9 20e-9}]]
} -result 120.00

test startup-6 {a missing file fails} -body {
    settle [file join $scratch none.dat]
} -returnCodes error -match glob -result {cannot read waveform*}

test startup-7 {a garbled line fails} -body {
    set path [write_startup f.dat [expr {40 * $master}] {20e-9 20e-9 20e-9 20e-9} 40e-9]
    set channel [open $path a]
    puts $channel "4.1e-08 1.8 x 1.5"
    close $channel
    settle $path
} -returnCodes error -match glob -result {*garbled row*}

test startup-8 {a missing column fails} -body {
    set path [file join $scratch g.dat]
    set channel [open $path w]
    puts $channel "time vsup lo2_p lo2_n\n0 0 0 0\n1e-9 0 0 0\n2e-9 0 0 0"
    close $channel
    settle $path
} -returnCodes error -match glob -result {*missing column loi_p*}

test startup-9 {a run too short to judge fails} -body {
    settle [write_startup h.dat [expr {4 * $master}] {1e-9 1e-9 1e-9 1e-9} 12e-9]
} -returnCodes error -match glob -result {*too short to judge*}

file delete -force $scratch
cleanupTests
