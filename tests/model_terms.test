package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model write_terms.tcl]
set cases [file join $root tests cases model_terms]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odel-terms-[pid]]
file delete -force $scratch
file mkdir $scratch

proc model_text {} {
    set channel [open [file join $::root model odel.sv] r]
    set text [read $channel]
    close $channel
    return $text
}

# value of a parameter's default in a model text
proc default_of {text name} {
    if {![regexp "parameter (?:real|int)\\s+$name\\s*=\\s*(\[^,\\n\]+)," $text -> value]} {
        error "no $name"
    }
    return [string trim $value]
}

test terms-read {every term by name} -body {
    set values [terms::read [file join $cases terms.txt]]
    list [dict get $values GAIN_RE] [dict get $values IMAGE_IM] [dict get $values LATE_MARGIN_PS] [dict size $values]
} -result {-0.31 -4.5e-05 125.25 10}

test terms-apply {each written term takes its new value and nothing else moves} -body {
    set text [model_text]
    set written [terms::apply $text [terms::read [file join $cases terms.txt]]]
    list [default_of $written GAIN_RE] [default_of $written IMAGE_IM] [default_of $written CARRIER_IM] \
        [default_of $written EARLY_MARGIN_PS] [default_of $written LATE_MARGIN_PS] \
        [default_of $written TRIM_STEP_PS] [default_of $written TRIM_FROZEN] \
        [expr {[llength [split $written \n]] == [llength [split $text \n]]}]
} -result {-0.31 -4.5e-05 -0.00014 146.5 125.25 45.0 3 1}

test terms-apply-twice {a second write of the same terms changes nothing} -body {
    set values [terms::read [file join $cases terms.txt]]
    set once [terms::apply [model_text] $values]
    expr {[terms::apply $once $values] eq $once}
} -result 1

test terms-main {the writer rewrites a copy of the model in place} -body {
    set copy [file join $scratch odel.sv]
    file copy -force [file join $root model odel.sv] $copy
    exec [info nameofexecutable] [file join $root model write_terms.tcl] [file join $cases terms.txt] $copy
    set channel [open $copy r]
    set text [read $channel]
    close $channel
    list [default_of $text GAIN_IM] [default_of $text IM3_RE]
} -result {-0.072 0.00042}

test terms-missing {a file without one term fails and names it} -body {
    terms::read [file join $cases short.txt]
} -returnCodes error -match glob -result {*no IM3_IM}

test terms-garbled {a line of three fields fails} -body {
    terms::read [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*'IMAGE_RE 0.000 21' is not a name and a value}

test terms-not-a-number {a value that is no number fails} -body {
    terms::read [file join $cases not_a_number.txt]
} -returnCodes error -match glob -result {*CARRIER_RE is 'nan', not a number}

test terms-no-file {a missing file fails} -body {
    terms::read [file join $cases absent.txt]
} -returnCodes error -match glob -result {cannot read *}

test terms-no-block {a model without the markers fails} -body {
    terms::apply "module odel_model #(parameter real GAIN_RE = 1.0,\n" [terms::read [file join $cases terms.txt]]
} -returnCodes error -result {the model has no block of written terms}

test terms-main-fails-untouched {a failed write leaves the model as it was} -body {
    set copy [file join $scratch untouched.sv]
    file copy -force [file join $root model odel.sv] $copy
    set before [file mtime $copy]
    set status [catch {exec [info nameofexecutable] [file join $root model write_terms.tcl] \
        [file join $cases short.txt] $copy 2>@1}]
    set channel [open $copy r]
    set text [read $channel]
    close $channel
    list $status [expr {$text eq [model_text]}]
} -result {1 1}

file delete -force $scratch
cleanupTests
