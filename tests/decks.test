package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# the bench decks by name, each as lower-case text
set decks [dict create]
foreach path [lsort [glob -nocomplain -directory [file join $root benches] *.sp]] {
    set channel [open $path]
    dict set decks [file tail $path] [string tolower [read $channel]]
    close $channel
}

proc transient {text} {
    regexp -line {^\s*tran\s} $text
}
proc klu {text} {
    regexp -line {^\s*\.options?\s(.*\s)?klu(\s|$)} $text
}

# the decks of the mismatch rows keep the default solver, because KLU lost the
# operating point of some mismatch samples and left them in a transient op
set default_solver {lochain.sp modulator.sp}

test decks-klu {every transient deck in benches solves with KLU but those of the mismatch rows} -body {
    set missing {}
    set count 0
    dict for {name text} $decks {
        if {[transient $text] && $name ni $default_solver} {
            incr count
            if {![klu $text]} {
                lappend missing $name
            }
        }
    }
    list [expr {$count > 0}] $missing
} -result {1 {}}

test decks-default-solver {the decks of the mismatch rows run on the default solver} -body {
    set wrong {}
    foreach name $default_solver {
        if {![dict exists $decks $name] || ![transient [dict get $decks $name]] || [klu [dict get $decks $name]]} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test decks-klu-noise {no deck that solves with KLU runs a noise analysis, which KLU breaks} -body {
    set wrong {}
    dict for {name text} $decks {
        if {[klu $text] && [regexp -line {^\s*\.?noise\s} $text]} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

cleanupTests
