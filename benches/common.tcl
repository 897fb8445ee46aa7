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

# runs in flight at most: ODEL_JOBS when set, otherwise the machine's cores
proc bench::jobs {} {
    global env
    if {[info exists env(ODEL_JOBS)]} {
        set jobs $env(ODEL_JOBS)
        if {![string is digit -strict $jobs] || $jobs < 1} {
            error "ODEL_JOBS is '$jobs', not a count of at least 1"
        }
        return [scan $jobs %d]
    }
    if {[catch {exec nproc} cores] || ![string is digit -strict $cores] || $cores < 1} {
        error "cannot count the machine's cores: $cores"
    }
    return $cores
}

# one ngspice run a folder, run.sp to run.log, no more than jobs at once; returns
# the folders whose run failed
proc bench::side_by_side {dir names {jobs {}}} {
    if {$jobs eq {}} {
        set jobs [bench::jobs]
    }
    set root [pwd]
    set waiting $names
    set running {}
    set failed {}
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        while {[llength $waiting] > 0 && [llength $running] / 2 < $jobs} {
            set name [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            cd [file join $dir $name]
            # the shell's own output is only ngspice's exit status
            set pipe [open [list |sh -c {ngspice -b run.sp > run.log 2>&1; echo $?}] r]
            cd $root
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list set ::bench::ready $pipe]
            lappend running $name $pipe
        }

        # wait for any run to end
        vwait ::bench::ready
        set pipe $::bench::ready
        set index [lsearch -exact $running $pipe]
        set name [lindex $running [expr {$index - 1}]]
        set running [lreplace $running [expr {$index - 1}] $index]
        fileevent $pipe readable {}
        fconfigure $pipe -blocking 1
        set status [string trim [read $pipe]]
        if {[catch {close $pipe}] || $status ne "0"} {
            lappend failed $name
        }
    }
    return $failed
}
