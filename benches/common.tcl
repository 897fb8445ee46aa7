package require Tcl 8.6

namespace eval bench {}

# frozen trim code from the one file every bench reads it from
proc bench::frozen_code {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*\.param\s+trim_code\s*=\s*(\S+)\s*$} $text -> code]} {
        error "no trim_code in $path"
    }
    if {![string is digit -strict $code] || [scan $code %d] > 7} {
        error "trim_code $code in $path is not a code from 0 to 7"
    }
    return [scan $code %d]
}

# master LO at 49 % at the core's gates
# The duty loop would pull a 49 % source back to 50 %, so one sense node of the
# loop is loaded too; 240 kohm there holds the gates near -5.6 ps at tt.
proc bench::duty_49 {lobuf} {
    list ".param lo_duty = 0.49" "RDUTY $lobuf.s_n 0 240k"
}

# one ngspice run a folder, run.sp to run.log, all at once; returns the folders
# whose run failed
proc bench::side_by_side {dir names} {
    set root [pwd]
    set runs {}
    foreach name $names {
        cd [file join $dir $name]
        # the shell's own output is only ngspice's exit status, read once every run has ended
        lappend runs $name [open [list |sh -c {ngspice -b run.sp > run.log 2>&1; echo $?}] r]
        cd $root
    }
    set failed {}
    foreach {name pipe} $runs {
        set status [string trim [read $pipe]]
        if {[catch {close $pipe}] || $status ne "0"} {
            lappend failed $name
        }
    }
    return $failed
}
