package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches modulator_post.tcl]
source $post

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odel-modulator-[pid]]
file mkdir $scratch

source [file join $root tests wave.tcl]

# returns {status figures spectrum output}
proc run_post {path} {
    global post
    set status [catch {exec [info nameofexecutable] $post $path} output]
    set figures {}
    set spectrum {}
    if {$status == 0} {
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            } elseif {[regexp {^spectrum (\d+) fbb (\S+) dBm$} $line -> bin level]} {
                dict set spectrum $bin $level
            }
        }
    }
    return [list $status $figures $spectrum $output]
}

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

proc figure_check {figures expected tolerance} {
    set wrong {}
    foreach {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend wrong "$name missing"
        } elseif {![near [dict get $figures $name] $value $tolerance]} {
            lappend wrong "$name [dict get $figures $name] (expected [format %.3f $value])"
        }
    }
    return $wrong
}

set half_ps [expr {$wave::master / 2.0 * 1e12}]
set reference_tones [list \
    65 {0.2 0.3} \
    63 [list [expr {0.2 * [wave::db -35]}] 1.1] \
    64 [list [expr {0.2 * [wave::db -40]}] -0.7] \
    61 [list [expr {0.2 * [wave::db -45]}] 2.4] \
    66 {0.1 0.9}]
set pout_reference [expr {10.0 * log10(0.2 * 0.2 / 2.0 / 100.0 / 1e-3)}]

# tones

test post-tones-1 {known tones give irr, pout, carrier and cim3} -body {
    lassign [run_post [wave::write $scratch/tones.txt tones $reference_tones offset 0.05]] status figures
    figure_check $figures [list irr_dbc 35.0 pout_dbm $pout_reference carrier_dbc -40.0 cim3_dbc -45.0] 0.02
} -result {}

test post-tones-2 {an image stronger than the wanted tone gives negative irr} -body {
    set tones [list 65 [list [expr {0.2 * [wave::db -20]}] 0.0] 63 {0.2 0.5}]
    lassign [run_post [wave::write $scratch/swapped.txt tones $tones]] status figures
    figure_check $figures [list irr_dbc -20.0 pout_dbm [expr {$pout_reference - 20.0}]] 0.02
} -result {}

test post-tones-3 {a tone at 66 fbb stays out of bin 65} -body {
    lassign [run_post [wave::write $scratch/neighbour.txt tones {66 {0.2 0.0}}]] status figures spectrum
    list [near [dict get $spectrum 66] $pout_reference 0.02] \
        [expr {[dict get $spectrum 65] < -150}] [expr {[dict get $figures pout_dbm] < -150}]
} -result {1 1 1}

test post-tones-4 {the spectrum runs from 56 to 72 fbb with its tones in place} -body {
    lassign [run_post [wave::write $scratch/spectrum.txt tones $reference_tones]] status figures spectrum output
    list [dict keys $spectrum] [regexp -all -line {^spectrum .* = } $output] \
        [near [dict get $spectrum 63] [expr {$pout_reference - 35.0}] 0.02] \
        [near [dict get $spectrum 61] [expr {$pout_reference - 45.0}] 0.02]
} -result {{56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72} 0 1 1}

test post-tones-5 {every figure is printed under its own name} -body {
    lassign [run_post [wave::write $scratch/names.txt]] status figures
    lsort [dict keys $figures]
} -result [lsort {irr_dbc pout_dbm carrier_dbc cim3_dbc power_mw edge_margin_ps edge_margin_loi_ps
    edge_margin_loq_ps td_loi_ps td_loq_ps lead_loi_ps lead_loq_ps edge_lo2_ps edge_top_ps image_re_ppm image_im_ppm}]

test post-tones-6 {the image phasor against the wanted tone keeps its magnitude and phase} -body {
    lassign [run_post [wave::write $scratch/phasor.txt tones $reference_tones]] status figures
    set ratio [wave::db -35]
    figure_check $figures [list image_re_ppm [expr {1e6 * $ratio * cos(0.8)}] \
        image_im_ppm [expr {1e6 * $ratio * sin(0.8)}]] 2.0
} -result {}

test post-tones-7 {an image lagging the wanted tone gives a negative phase} -body {
    set tones [list 65 {0.1 1.0} 63 [list [expr {0.1 * [wave::db -50]}] -0.5]]
    lassign [run_post [wave::write $scratch/lagging.txt tones $tones]] status figures
    set ratio [wave::db -50]
    figure_check $figures [list image_re_ppm [expr {1e6 * $ratio * cos(-1.5)}] \
        image_im_ppm [expr {1e6 * $ratio * sin(-1.5)}]] 0.5
} -result {}

# supply power

test post-power-1 {supply power is the mean of vsup times isup} -body {
    lassign [run_post [wave::write $scratch/power.txt vsup {1.8 0.1 3} isup {0.012 0.004 3}]] status figures
    figure_check $figures {power_mw 21.8} 0.002
} -result {}

# window framing

test post-frame-1 {the window gives the same figures with or without the repeated last sample} -body {
    lassign [run_post [wave::write $scratch/repeat.txt tones $reference_tones]] status with
    lassign [run_post [wave::write $scratch/norepeat.txt tones $reference_tones repeat_last 0]] status without
    expr {$with eq $without}
} -result 1

test post-frame-2 {columns are found by name, in v() form and beside others} -body {
    set columns {extra loq_n time lo2_n vsup loi_p vload isup loq_p lo2_p loi_n}
    set header {lo2_p v(lo2_p) lo2_n v(lo2_n) extra v(bb_ip)}
    lassign [run_post [wave::write $scratch/plain.txt tones $reference_tones]] status plain
    lassign [run_post [wave::write $scratch/shuffled.txt tones $reference_tones columns $columns header $header]] status shuffled
    list $status [expr {$plain eq $shuffled}]
} -result {0 1}

# edge margins

test post-edges-1 {margins, delays and leads of edges placed at known offsets} -body {
    lassign [run_post [wave::write $scratch/edges.txt]] status figures
    figure_check $figures [list edge_margin_ps [expr {$half_ps - 200.0}] edge_margin_loi_ps 100.0 \
        edge_margin_loq_ps [expr {$half_ps - 200.0}] td_loi_ps 100.0 td_loq_ps 200.0 \
        lead_loi_ps [expr {$half_ps - 100.0}] lead_loq_ps [expr {$half_ps - 200.0}]] 0.011
} -result {}

test post-edges-7 {20-80 % edge times of linear ramps, the slower top gate taken} -body {
    lassign [run_post [wave::write $scratch/ramps.txt samples 34965 lo2_rise 50e-12 loi_rise 80e-12 loq_rise 60e-12]] status figures
    figure_check $figures {edge_lo2_ps 30.0 edge_top_ps 48.0} 0.05
} -result {}

test post-edges-8 {the slower top gate is taken when it is loq} -body {
    lassign [run_post [wave::write $scratch/ramps_swapped.txt samples 34965 lo2_rise 70e-12 loi_rise 60e-12 loq_rise 80e-12]] status figures
    figure_check $figures {edge_lo2_ps 42.0 edge_top_ps 48.0} 0.05
} -result {}

test post-edges-2 {the worst margin is taken from loi when loi is worse} -body {
    lassign [run_post [wave::write $scratch/edges_swapped.txt loi_delay 200e-12 loq_delay 100e-12]] status figures
    figure_check $figures [list edge_margin_ps [expr {$half_ps - 200.0}] edge_margin_loi_ps [expr {$half_ps - 200.0}] \
        edge_margin_loq_ps 100.0 td_loi_ps 200.0 td_loq_ps 100.0 \
        lead_loi_ps [expr {$half_ps - 200.0}] lead_loq_ps [expr {$half_ps - 100.0}]] 0.011
} -result {}

test post-edges-3 {margins do not depend on where the window cuts the master LO} -body {
    lassign [run_post [wave::write $scratch/phase.txt master_phase [expr {0.37 * $wave::master}]]] status figures
    figure_check $figures [list edge_margin_ps [expr {$half_ps - 200.0}] edge_margin_loi_ps 100.0 \
        td_loi_ps 100.0 td_loq_ps 200.0 lead_loi_ps [expr {$half_ps - 100.0}] \
        lead_loq_ps [expr {$half_ps - 200.0}]] 0.011
} -result {}

test post-edges-4 {crossings in the wrong half-period give negative margins, loq worst} -body {
    set late [expr {$wave::master / 2.0 + 30e-12}]
    lassign [run_post [wave::write $scratch/wrong_loq.txt loq_moves {60 -40e-12} loi_moves [list 70 $late]]] status figures
    figure_check $figures [list edge_margin_ps -40.0 edge_margin_loi_ps -30.0 edge_margin_loq_ps -40.0 \
        td_loi_ps [expr {(127 * 100.0 + $half_ps + 30.0) / 128}] td_loq_ps [expr {(127 * 200.0 - 40.0) / 128}] \
        lead_loi_ps [expr {(127 * ($half_ps - 100.0) - 30.0) / 128}] \
        lead_loq_ps [expr {(127 * ($half_ps - 200.0) + $half_ps + 40.0) / 128}]] 0.011
} -result {}

test post-edges-5 {crossings in the wrong half-period give negative margins, loi worst} -body {
    set late [expr {$wave::master / 2.0 + 45e-12}]
    lassign [run_post [wave::write $scratch/wrong_loi.txt loq_moves {60 -25e-12} loi_moves [list 70 $late]]] status figures
    figure_check $figures {edge_margin_ps -45.0 edge_margin_loi_ps -45.0 edge_margin_loq_ps -25.0} 0.011
} -result {}

test post-edges-6 {a flat master LO fails} -body {
    lassign [run_post [wave::write $scratch/flat.txt lo2_flat 1]] status figures spectrum message
    list $status [string match "*no master-LO crossing*" $message]
} -result {1 1}

# settling

test post-settle-1 {a drifting top gate fails and is named} -body {
    lassign [run_post [wave::write $scratch/drift.txt drift {loi_p 10e-3}]] status figures spectrum message
    list $status [string match "*not settled*loi_p*" $message] [string match "*loq*" $message]
} -result {1 1 0}

test post-settle-2 {a master gate drifting down fails and is named} -body {
    lassign [run_post [wave::write $scratch/drift_down.txt drift {lo2_n -8e-3}]] status figures spectrum message
    list $status [string match "*lo2_n moved -7.*" $message]
} -result {1 1}

test post-settle-3 {a drift under 5 mV passes} -body {
    lassign [run_post [wave::write $scratch/drift_small.txt drift {loq_n 3e-3 loi_p -3e-3}]] status
    set status
} -result 0

# bad input

proc rewrite {from to script} {
    set channel [open $from]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [apply [list lines $script] $lines]
    set channel [open $to w]
    puts $channel [join $lines \n]
    close $channel
    return $to
}

set good [wave::write $scratch/good.txt]

test post-input-1 {a missing file fails} -body {
    lassign [run_post $scratch/nothing.txt] status figures spectrum message
    list $status [string match "*cannot read*" $message]
} -result {1 1}

test post-input-2 {a garbled line fails with its line number} -body {
    set bad [rewrite $good $scratch/garbled.txt {lset lines 100 [join [lreplace [lindex $lines 100] 2 2 1.2.3e-01] "  "]; set lines}]
    lassign [run_post $bad] status figures spectrum message
    list $status [string match "*line 101*vsup holds*not a number*" $message]
} -result {1 1}

test post-input-3 {a row with a missing field fails} -body {
    set bad [rewrite $good $scratch/short_row.txt {lset lines 200 [lrange [lindex $lines 200] 0 end-1]; set lines}]
    lassign [run_post $bad] status figures spectrum message
    list $status [string match "*line 201*expected 10 fields*" $message]
} -result {1 1}

test post-input-4 {a nan fails} -body {
    set bad [rewrite $good $scratch/nan.txt {lset lines 300 [lreplace [lindex $lines 300] 1 1 nan]; set lines}]
    lassign [run_post $bad] status figures spectrum message
    list $status [string match "*not a number*" $message]
} -result {1 1}

test post-input-5 {a missing column fails} -body {
    set columns {time vload vsup isup lo2_p lo2_n loi_p loi_n loq_p}
    lassign [run_post [wave::write $scratch/no_column.txt columns $columns]] status figures spectrum message
    list $status [string match "*missing column loq_n*" $message]
} -result {1 1}

test post-input-6 {a truncated window fails} -body {
    set bad [rewrite $good $scratch/truncated.txt {lrange $lines 0 3000}]
    lassign [run_post $bad] status figures spectrum message
    list $status [string match "*not one baseband period*" $message]
} -result {1 1}

test post-input-7 {a short file fails} -body {
    set bad [rewrite $good $scratch/short.txt {lrange $lines 0 3}]
    lassign [run_post $bad] status figures spectrum message
    list $status [string match "*not one baseband period*" $message]
} -result {1 1}

test post-input-8 {a header alone fails} -body {
    set bad [rewrite $good $scratch/header.txt {lrange $lines 0 0}]
    lassign [run_post $bad] status figures spectrum message
    list $status [string match "*short file*" $message]
} -result {1 1}

test post-input-9 {an uneven time step fails} -body {
    set script {
        set row [lindex $lines 500]
        lset row 0 [format "% .8e" [expr {[lindex $row 0] + 0.02 / 14.3e6 / 4096}]]
        lset lines 500 [join $row "  "]
        set lines
    }
    lassign [run_post [rewrite $good $scratch/uneven.txt $script]] status figures spectrum message
    list $status [string match "*more than 1 %*" $message]
} -result {1 1}

test post-input-10 {two baseband periods fail} -body {
    set script {
        set extra {}
        foreach row [lrange $lines 1 4096] {
            lset row 0 [format "% .8e" [expr {[lindex $row 0] + 1.0 / 14.3e6}]]
            lappend extra [join $row "  "]
        }
        concat [lrange $lines 0 4096] $extra
    }
    lassign [run_post [rewrite $good $scratch/double.txt $script]] status figures spectrum message
    list $status [string match "*not one baseband period*" $message]
} -result {1 1}

# full size

test post-size-1 {a full-size window of 35000 samples gives the same figures} -body {
    lassign [run_post [wave::write $scratch/full.txt samples 35000 tones $reference_tones \
        vsup {1.8 0.1 3} isup {0.012 0.004 3}]] status figures
    figure_check $figures [list irr_dbc 35.0 pout_dbm $pout_reference carrier_dbc -40.0 cim3_dbc -45.0 \
        power_mw 21.8 edge_margin_ps [expr {$half_ps - 200.0}] td_loi_ps 100.0 td_loq_ps 200.0] 0.02
} -result {}

# in-process checks of the procs

test post-proc-1 {amplitudes returns the single-sided peak of each bin} -body {
    set values {}
    for {set n 0} {$n < 256} {incr n} {
        lappend values [expr {0.5 + 0.25 * cos(2.0 * acos(-1.0) * 5 * $n / 256) + 0.1 * sin(2.0 * acos(-1.0) * 9 * $n / 256)}]
    }
    lmap {bin amplitude} [modulator::amplitudes $values {5 8 9}] {format %.6f $amplitude}
} -result {0.250000 0.000000 0.100000}

test post-proc-3 {phasors returns the cosine phase of each bin} -body {
    set values {}
    for {set n 0} {$n < 256} {incr n} {
        lappend values [expr {0.25 * cos(2.0 * acos(-1.0) * 5 * $n / 256 + 0.4) + 0.1 * sin(2.0 * acos(-1.0) * 9 * $n / 256)}]
    }
    set expected [list 5 [list [expr {0.25 * cos(0.4)}] [expr {0.25 * sin(0.4)}]] 9 {0.0 -0.1}]
    set wrong 0
    foreach {bin phasor} [modulator::phasors $values {5 9}] {
        foreach part $phasor known [dict get $expected $bin] {
            if {![near $part $known 1e-9]} {
                incr wrong
            }
        }
    }
    set wrong
} -result 0

test post-proc-2 {dbm of 1 V peak into 100 ohm} -body {
    format %.3f [modulator::dbm 1.0]
} -result 6.990

file delete -force $scratch
cleanupTests
