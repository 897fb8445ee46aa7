package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches yield_stats.tcl]
set cases [file join $root tests cases yield_run]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odel-yield-[pid]]
file mkdir $scratch

# runs main with its output caught; returns the exit code and the printed lines
proc run_main {arguments} {
    rename ::puts ::puts_real
    # lines for standard output are caught, writes to a file pass through
    proc ::puts {args} {
        set words [lsearch -all -inline -not -exact $args -nonewline]
        if {[llength $words] == 2 && [lindex $words 0] ni {stdout stderr}} {
            return [::puts_real {*}$args]
        }
        lappend ::caught [lindex $args end]
    }
    set ::caught {}
    try {
        set code [yield::main $arguments]
    } finally {
        rename ::puts {}
        rename ::puts_real ::puts
    }
    return [list $code $::caught]
}

# a copy of the three-sample case with one sample changed
proc broken_copy {name change} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file copy $::cases $copy
    set post [file join $copy spec modulator tt_sample_2 post.log]
    switch -- $change {
        no_log {file delete $post}
        no_carrier {
            set channel [open $post w]
            puts $channel "irr_dbc = 40.00"
            close $channel
        }
        garbled {
            set channel [open $post w]
            puts $channel "irr_dbc = 4o.00\ncarrier_dbc = -30.00"
            close $channel
        }
    }
    return $copy
}

test yield-1 {worst, mean and sigma of the samples, the nominal run left out} -body {
    lassign [run_main [list $cases tt]] code lines
    list $code [lrange $lines end-2 end]
} -result {0 {{samples 3 read, 0 failed} {irr_dbc worst 40.00 mean 45.00 sigma 5.00} {carrier_dbc worst -30.00 mean -35.00 sigma 5.00}}}

test yield-2 {one row a sample in the CSV, in sample order} -body {
    set csv [file join $scratch out.csv]
    run_main [list $cases tt $csv]
    set channel [open $csv r]
    set text [read -nonewline $channel]
    close $channel
    lrange [split $text \n] 1 end
} -result {sample,irr_dbc,carrier_dbc 1,50.00,-40.00 2,40.00,-30.00 3,45.00,-35.00}

test yield-3 {a sample without its post log is named and fails the run} -body {
    lassign [run_main [list [broken_copy no_log no_log] tt]] code lines
    list $code [lindex $lines 0]
} -result {1 {failed sample 2: no post.log}}

test yield-4 {a post log without the carrier figure fails the run} -body {
    lassign [run_main [list [broken_copy no_carrier no_carrier] tt]] code lines
    list $code [lindex $lines 0]
} -result {1 {failed sample 2: no carrier_dbc in post.log}}

test yield-5 {a figure that is not a number fails the run} -body {
    lassign [run_main [list [broken_copy garbled garbled] tt]] code lines
    list $code [string match {failed sample 2: *irr_dbc is not a number: 4o.00} [lindex $lines 0]]
} -result {1 1}

test yield-6 {a corner without sample folders fails} -body {
    lassign [run_main [list $cases ss_cold]] code lines
    set code
} -result 1

file delete -force $scratch
cleanupTests
