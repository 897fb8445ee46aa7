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

test jobs-cores {without ODEL_JOBS the bound is the machine's core count} -body {
    expr {[bench::jobs] == [exec nproc]}
} -result 1

test duty-49 {the 49 % lines load the named buffer's sense node} -body {
    bench::duty_49 xdut.xlo.xlobuf
} -result {{.param lo_duty = 0.49} {RDUTY xdut.xlo.xlobuf.s_n 0 240k}}

test frozen-code-missing {an unreadable file is an error} -body {
    bench::frozen_code [file join $scratch nothing.spice]
} -returnCodes error -match glob -result {cannot read *}

cleanupTests
