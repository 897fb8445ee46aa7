package require Tcl 8.6

namespace eval bench {
    # master-LO period, twice the output LO of 915.2 MHz
    variable master_period [expr {1.0 / 1830.4e6}]
}

# main of a waveform post: one file name in, its figures out one a line; a
# wrong call exits 2, a file that cannot be measured exits 1 with the reason
proc bench::post_main {script measure arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh benches/$script waveform"
        exit 2
    }
    if {[catch {$measure [lindex $arguments 0]} figures]} {
        puts stderr "$script: [string map {\n { }} $figures]"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.3f" $name $value]
    }
}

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

# runs in flight at most: ODEL_JOBS when set, otherwise the cores that this
# process may use; nproc alone answers OMP_NUM_THREADS, which signoff sets to 1
# for the single-threaded ngspice runs, so it is asked without it
proc bench::jobs {} {
    global env
    if {[info exists env(ODEL_JOBS)]} {
        set jobs $env(ODEL_JOBS)
        if {![string is digit -strict $jobs] || $jobs < 1} {
            error "ODEL_JOBS is '$jobs', not a count of at least 1"
        }
        return [scan $jobs %d]
    }
    set count {env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc}
    if {[catch {exec {*}$count} cores] || ![string is digit -strict $cores] || $cores < 1} {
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

# skew leakage of a code from its clean and skewed runs, each a dict of the
# modulator post's figures
# b0 is the clean die's image over the wanted tone, b1 what the skew adds to it,
# and the leakage is |b1| over the image that the same I/Q skew would give on
# its own, tan(pi f tau); both b are also given as the I/Q timing, in ps, whose
# own image they equal
proc bench::skew_leakage {clean skewed lo_hz} {
    foreach run {clean skewed} {
        foreach name {image_re_ppm image_im_ppm td_loi_ps td_loq_ps} {
            if {![dict exists [set $run] $name]} {
                error "no $name in the $run run"
            }
            if {![string is double -strict [dict get [set $run] $name]]} {
                error "$name of the $run run is '[dict get [set $run] $name]', not a number"
            }
        }
    }
    set pi [expr {acos(-1.0)}]
    set tau_ps [expr {([dict get $skewed td_loi_ps] - [dict get $skewed td_loq_ps]) \
        - ([dict get $clean td_loi_ps] - [dict get $clean td_loq_ps])}]
    if {abs($tau_ps) < 0.1} {
        error [format "the skew moved the I edge against the Q edge by %.3f ps, too little to judge" $tau_ps]
    }
    set ps_image [expr {tan($pi * $lo_hz * 1e-12)}]
    set b0_re [expr {[dict get $clean image_re_ppm] * 1e-6}]
    set b0_im [expr {[dict get $clean image_im_ppm] * 1e-6}]
    set b1_re [expr {[dict get $skewed image_re_ppm] * 1e-6 - $b0_re}]
    set b1_im [expr {[dict get $skewed image_im_ppm] * 1e-6 - $b0_im}]
    set degrees [expr {180.0 / $pi}]
    dict create \
        tau_ps $tau_ps \
        b0_ps [expr {hypot($b0_re, $b0_im) / $ps_image}] \
        b0_deg [expr {atan2($b0_im, $b0_re) * $degrees}] \
        b1_ps [expr {hypot($b1_re, $b1_im) / $ps_image}] \
        b1_deg [expr {atan2($b1_im, $b1_re) * $degrees}] \
        leak_pct [expr {100.0 * hypot($b1_re, $b1_im) / tan($pi * $lo_hz * abs($tau_ps) * 1e-12)}]
}
