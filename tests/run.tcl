package require Tcl 8.6

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set misses {}

# each file runs in its own tclsh so that one file's state or crash cannot reach another
# skipped tests are echoed so that the known misses can be listed by name
foreach path [lsort [glob -nocomplain -directory $folder *.test]] {
    set name [file tail $path]
    set command [list [info nameofexecutable] $path {*}$argv -verbose bse 2>@1]
    set channel [open |$command r]
    set output {}
    while {[gets $channel line] >= 0} {
        puts $line
        lappend output $line
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    set exit_code 0
    if {$status} {
        set exit_code [lindex [dict get $options -errorcode] end]
    }

    set summary {}
    foreach line $output {
        if {[regexp {\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> total pass skip fail]} {
            set summary [list $pass $skip $fail]
        }
        if {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> test reason] && "knownMiss" in $reason} {
            lappend misses "$test ($name)"
        }
    }

    if {[llength $summary] == 0} {
        puts "$name: no tcltest summary (exit $exit_code), counted as one failure"
        incr failed
        continue
    }
    lassign $summary pass skip fail
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    if {$exit_code != 0 && $fail == 0} {
        puts "$name: exited with status $exit_code, counted as one failure"
        incr failed
    }
}

foreach miss $misses {
    puts "known miss: $miss"
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
