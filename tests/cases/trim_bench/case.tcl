# a skewed die whose image rejection peaks at code 3, and a clean die whose image
# differs from it at codes 2 to 4 by a known share of a 10 ps skew's own image

set lo_hz 915.2e6
set skew_ps 10.0
set wanted {0.2 0.3}
set skewed_irr {30.0 35.0 44.0 50.0 46.0 38.0 33.0 28.0}
set skewed_phase 1.0
set leak {2 0.04 3 0.02 4 0.01}
set leak_phase 2.0
set fail {}
set garble {}
set hold_ms 0

# image amplitude and phase, in V and rad
proc image {code skewed} {
    global wanted skewed_irr skewed_phase leak leak_phase lo_hz skew_ps
    lassign $wanted amplitude phase
    set size [expr {$amplitude * pow(10.0, -[lindex $skewed_irr $code] / 20.0)}]
    set re [expr {$size * cos($phase + $skewed_phase)}]
    set im [expr {$size * sin($phase + $skewed_phase)}]
    if {!$skewed} {
        set b1 [expr {[dict get $leak $code] * $amplitude * tan(acos(-1.0) * $lo_hz * $skew_ps * 1e-12)}]
        set re [expr {$re - $b1 * cos($phase + $leak_phase)}]
        set im [expr {$im - $b1 * sin($phase + $leak_phase)}]
    }
    list [expr {hypot($re, $im)}] [expr {atan2($im, $re)}]
}

proc run {code skewed path} {
    global wanted skew_ps fail garble
    set name [expr {$skewed ? "code$code" : "clean$code"}]
    if {$name in $fail} {
        return 1
    }
    if {$name in $garble} {
        set channel [open $path w]
        puts $channel "time vload\n0 1 2"
        close $channel
        return 0
    }
    set delay [expr {(20.0 + 30.0 * $code) * 1e-12}]
    wave::write $path tones [list 65 $wanted 63 [image $code $skewed]] \
        loi_delay [expr {$delay + ($skewed ? $skew_ps * 1e-12 : 0.0)}] loq_delay $delay
    return 0
}
