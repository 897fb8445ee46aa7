package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches common.tcl]
set cases [file join $root tests cases side_by_side]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odel-common-[pid]]
file delete -force $scratch

# folders named after the decks they hold, each deck as run.sp
proc folders {names} {
    foreach name $names {
        file mkdir [file join $::scratch $name]
        file copy -force [file join $::cases $name.sp] [file join $::scratch $name run.sp]
    }
}

test side-by-side-pass {runs that solve report no failure and leave their logs} -body {
    folders {good}
    set failed [bench::side_by_side $scratch {good}]
    list $failed [file exists [file join $scratch good run.log]]
} -result {{} 1} -cleanup {file delete -force $scratch}

test side-by-side-fail {a run that fails is named, the others are not} -body {
    folders {good bad}
    bench::side_by_side $scratch {good bad}
} -result bad -cleanup {file delete -force $scratch}

test side-by-side-missing {a folder without its deck counts as failed} -body {
    folders {good}
    file mkdir [file join $scratch empty]
    bench::side_by_side $scratch {good empty}
} -result empty -cleanup {file delete -force $scratch}

test side-by-side-bounded {one run at a time still runs every folder and names the failure} -body {
    folders {good bad}
    file mkdir [file join $scratch again]
    file copy -force [file join $cases good.sp] [file join $scratch again run.sp]
    list [bench::side_by_side $scratch {good bad again} 1] \
        [file exists [file join $scratch again run.log]]
} -result {bad 1} -cleanup {file delete -force $scratch}

test jobs-from-environment {ODEL_JOBS sets the bound} -body {
    set env(ODEL_JOBS) 3
    bench::jobs
} -result 3 -cleanup {unset env(ODEL_JOBS)}

test jobs-garbled {a bound that is not a count is an error} -body {
    set env(ODEL_JOBS) two
    bench::jobs
} -returnCodes error -match glob -result {ODEL_JOBS is 'two'*} -cleanup {unset env(ODEL_JOBS)}

# the OpenMP settings cleared for a test, then put back as they were
proc without_openmp {script} {
    global env
    set saved [array get env OMP_*]
    unset -nocomplain env(OMP_NUM_THREADS) env(OMP_THREAD_LIMIT)
    try {
        uplevel 1 $script
    } finally {
        unset -nocomplain env(OMP_NUM_THREADS) env(OMP_THREAD_LIMIT)
        array set env $saved
    }
}

test jobs-cores {without ODEL_JOBS the bound is the machine's core count} -body {
    without_openmp {expr {[bench::jobs] == [exec nproc]}}
} -result 1

test jobs-one-thread-a-run {a thread count of 1 for each run does not bound the runs to 1} -body {
    without_openmp {
        set cores [bench::jobs]
        set env(OMP_NUM_THREADS) 1
        set env(OMP_THREAD_LIMIT) 1
        expr {[bench::jobs] == $cores}
    }
} -result 1

test duty-49 {the 49 % lines load the named buffer's sense node} -body {
    bench::duty_49 xdut.xlo.xlobuf
} -result {{.param lo_duty = 0.49} {RDUTY xdut.xlo.xlobuf.s_n 0 240k}}

test frozen-code-missing {an unreadable file is an error} -body {
    bench::frozen_code [file join $scratch nothing.spice]
} -returnCodes error -match glob -result {cannot read *}

# paired runs for the skew leakage, images in ppm of the wanted tone
proc pair {clean_re clean_im skewed_re skewed_im skew_ps} {
    list [dict create image_re_ppm $clean_re image_im_ppm $clean_im td_loi_ps 140.0 td_loq_ps 142.0] \
        [dict create image_re_ppm $skewed_re image_im_ppm $skewed_im \
            td_loi_ps [expr {140.0 + $skew_ps}] td_loq_ps 142.0]
}

set lo_hz 915.2e6
set per_ps [expr {1e6 * tan(acos(-1.0) * $lo_hz * 1e-12)}]
set ten_ps [expr {1e6 * tan(acos(-1.0) * $lo_hz * 10e-12)}]

test skew-leakage-known {a b1 of 5 % of a 10 ps skew's image, on a clean image of 0.8 ps at -120 degrees} -body {
    set b0_re [expr {0.8 * $per_ps * cos(-120.0 / 180 * acos(-1.0))}]
    set b0_im [expr {0.8 * $per_ps * sin(-120.0 / 180 * acos(-1.0))}]
    set b1 [expr {0.05 * $ten_ps}]
    lassign [pair $b0_re $b0_im [expr {$b0_re + $b1 * cos(0.5)}] [expr {$b0_im + $b1 * sin(0.5)}] 10.0] clean skewed
    set result [bench::skew_leakage $clean $skewed $lo_hz]
    lmap name {tau_ps b0_ps b0_deg b1_deg leak_pct} {format %.3f [dict get $result $name]}
} -result {10.000 0.800 -120.000 28.648 5.000}

test skew-leakage-b1-ps {b1 is given as the timing whose own image it equals} -body {
    lassign [pair 0.0 0.0 [expr {0.3 * $per_ps}] 0.0 10.0] clean skewed
    format %.3f [dict get [bench::skew_leakage $clean $skewed $lo_hz] b1_ps]
} -result 0.300

test skew-leakage-sign {a skew that delays Q in place of I gives the same leakage} -body {
    lassign [pair 100.0 0.0 [expr {100.0 + 0.02 * $ten_ps}] 0.0 -10.0] clean skewed
    list [format %.3f [dict get [bench::skew_leakage $clean $skewed $lo_hz] leak_pct]] \
        [format %.3f [dict get [bench::skew_leakage $clean $skewed $lo_hz] tau_ps]]
} -result {2.000 -10.000}

test skew-leakage-no-skew {a skew that did not land is an error} -body {
    lassign [pair 100.0 0.0 120.0 0.0 0.05] clean skewed
    bench::skew_leakage $clean $skewed $lo_hz
} -returnCodes error -match glob -result {*too little to judge}

test skew-leakage-missing {a run without its image is an error} -body {
    lassign [pair 100.0 0.0 120.0 0.0 10.0] clean skewed
    bench::skew_leakage [dict remove $clean image_im_ppm] $skewed $lo_hz
} -returnCodes error -result {no image_im_ppm in the clean run}

test skew-leakage-garbled {a figure that is not a number is an error} -body {
    lassign [pair 100.0 0.0 120.0 0.0 10.0] clean skewed
    bench::skew_leakage $clean [dict set skewed td_loi_ps 14x] $lo_hz
} -returnCodes error -result {td_loi_ps of the skewed run is '14x', not a number}

# a post run in its own tclsh, with a measure that returns fixed figures or fails
proc post {measure args} {
    set script [string map [list @COMMON@ [file join $::root benches common.tcl] @MEASURE@ $measure] {
        source @COMMON@
        proc measure {path} {@MEASURE@}
        bench::post_main some_post.tcl measure $argv
    }]
    file mkdir $::scratch
    set path [file join $::scratch some_post.tcl]
    set channel [open $path w]
    puts $channel $script
    close $channel
    set status [catch {exec [info nameofexecutable] $path {*}$args} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    file delete -force $::scratch
    list $code $output
}

test post-main-figures {each figure is printed on its own line with three decimals} -body {
    post {list a_ps 1.5 b_db -30.25} wave.dat
} -result [list 0 "a_ps = 1.500\nb_db = -30.250"]

test post-main-usage {a call without one waveform exits 2 with the usage} -body {
    post {list a_ps 1.5}
} -result {2 {usage: tclsh benches/some_post.tcl waveform}}

test post-main-failure {a waveform that cannot be measured exits 1 with the reason on one line} -body {
    post {error "short file:\n12 samples"} wave.dat
} -result {1 {some_post.tcl: short file: 12 samples}}

test master-period {the master-LO period is half the output LO period} -body {
    format %.4f [expr {$bench::master_period * 1e12}]
} -result 546.3287

cleanupTests
