# default terms of model/odel.sv from a model bench run

package require Tcl 8.6

namespace eval terms {
    variable names {
        GAIN_RE GAIN_IM IMAGE_RE IMAGE_IM CARRIER_RE CARRIER_IM IM3_RE IM3_IM
        EARLY_MARGIN_PS LATE_MARGIN_PS
    }
    variable first {// terms written by model/write_terms.tcl (make model-terms)}
    variable last {// end of written terms}
}

# name and value a line, as the model bench writes terms.txt
proc terms::read {path} {
    variable names
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [::read $channel]
    close $channel
    set values [dict create]
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2} {
            error "$path: '$line' is not a name and a value"
        }
        lassign $line name value
        if {$name ni $names} {
            error "$path: unknown term $name"
        }
        if {[dict exists $values $name]} {
            error "$path: $name given twice"
        }
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$path: $name is '$value', not a number"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
    }
    return $values
}

# the model's text with each written parameter set to its new value
proc terms::apply {text values} {
    variable first
    variable last
    set start [string first $first $text]
    set stop [string first $last $text]
    if {$start < 0 || $stop < $start} {
        error "the model has no block of written terms"
    }
    set block [string range $text $start [expr {$stop - 1}]]
    dict for {name value} $values {
        set pattern "(parameter real $name\\s*= )\[^,\\n\]+,"
        if {[regexp -all $pattern $block] != 1} {
            error "the model's block of written terms has no single parameter $name"
        }
        regsub $pattern $block "\\1[format %.6g $value]," block
    }
    string cat [string range $text 0 [expr {$start - 1}]] $block [string range $text $stop end]
}

proc terms::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh model/write_terms.tcl terms.txt model/odel.sv"
        exit 2
    }
    lassign $arguments source model
    if {[catch {
        set values [terms::read $source]
        set channel [open $model r]
        set text [::read $channel]
        close $channel
        set text [terms::apply $text $values]
        set channel [open $model w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        puts stderr "write_terms.tcl: $message"
        exit 1
    }
    dict for {name value} $values {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    terms::main $argv
}
