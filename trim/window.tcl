package require Tcl 8.6
package require csv

namespace eval trim {
    variable codes 8
    variable drop_db 3.0
}

proc trim::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) != Inf}
}

proc trim::read_sweep {path} {
    variable codes

    if {[catch {open $path r} channel]} {
        error "cannot read sweep $path: $channel"
    }
    set text [read $channel]
    close $channel

    set values [lrepeat $codes {}]
    set header {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path line $line_number"
        if {[catch {csv::split $line} fields]} {
            error "$where: cannot split '$line'"
        }
        set fields [lmap field $fields {string trim $field}]

        # header, the two columns found by name among any others
        if {$header eq ""} {
            set header [lmap field $fields {string tolower $field}]
            foreach name {code irr_dbc} {
                set found [lsearch -all -exact $header $name]
                if {[llength $found] == 0} {
                    error "$where: no column $name in the header '$line'"
                }
                if {[llength $found] > 1} {
                    error "$where: column $name appears [llength $found] times in the header"
                }
                set column($name) [lindex $found 0]
            }
            continue
        }

        if {[llength $fields] != [llength $header]} {
            error "$where: expected [llength $header] fields, found [llength $fields] in '$line'"
        }
        set code [lindex $fields $column(code)]
        set irr [lindex $fields $column(irr_dbc)]
        if {![regexp {^0*([0-9]{1,3})$} $code -> digits] || [scan $digits %d] >= $codes} {
            error "$where: code '$code' is not a code from 0 to [expr {$codes - 1}]"
        }
        set code [scan $digits %d]
        if {![finite $irr]} {
            error "$where: image rejection '$irr' is not a number"
        }
        if {[lindex $values $code] ne ""} {
            error "$where: code $code appears twice"
        }
        lset values $code $irr
    }

    if {$header eq ""} {
        error "$path: no header line with the columns code and irr_dbc"
    }
    set missing {}
    for {set code 0} {$code < $codes} {incr code} {
        if {[lindex $values $code] eq ""} {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        error "$path: truncated sweep, no row for code [join $missing {, }]"
    }
    return $values
}

# walk out from the best code, returns {edge clipped}
proc trim::edge {values best step threshold} {
    set last [expr {$step < 0 ? 0 : [llength $values] - 1}]
    set inside $best
    for {set code [expr {$best + $step}]} {$code >= 0 && $code < [llength $values]} {incr code $step} {
        set value [lindex $values $code]
        if {$value <= $threshold} {
            set above [lindex $values $inside]
            set fraction [expr {($above - $threshold) / ($above - $value)}]
            return [list [expr {$inside + $step * $fraction}] 0]
        }
        set inside $code
    }
    return [list [expr {double($last)}] 1]
}

proc trim::window {values} {
    variable codes
    variable drop_db

    if {[llength $values] != $codes} {
        error "expected $codes image rejection values, got [llength $values]"
    }
    foreach value $values {
        if {![finite $value]} {
            error "image rejection '$value' is not a number"
        }
    }
    set values [lmap value $values {expr {double($value)}}]

    # best code, lowest on a tie
    set best 0
    for {set code 1} {$code < $codes} {incr code} {
        if {[lindex $values $code] > [lindex $values $best]} {
            set best $code
        }
    }
    set best_irr [lindex $values $best]
    set threshold [expr {$best_irr - $drop_db}]

    lassign [edge $values $best -1 $threshold] low low_clipped
    lassign [edge $values $best 1 $threshold] high high_clipped
    if {$low_clipped && $high_clipped} {
        error "no 3 dB edge on either side of best code $best ($best_irr dBc), so the window cannot be seen"
    }
    set clipped [lindex {none high low both} [expr {2 * $low_clipped + $high_clipped}]]

    # nearest code to the centre, lower on a tie
    set centre [expr {($low + $high) / 2.0}]
    set chosen [expr {int(ceil($centre - 0.5 - 1e-9))}]

    return [dict create best_code $best best_irr_dbc $best_irr \
        window_low $low window_high $high clipped $clipped chosen_code $chosen]
}

proc trim::report {result} {
    dict with result {
        set lines [list \
            "best_code = $best_code" \
            "best_irr_dbc = $best_irr_dbc" \
            [format "window_low = %.2f" $window_low] \
            [format "window_high = %.2f" $window_high] \
            "clipped = $clipped" \
            "chosen_code = $chosen_code"]
    }
    return [join $lines \n]
}

proc trim::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh trim/window.tcl sweep.csv"
        exit 2
    }
    if {[catch {report [window [read_sweep [lindex $arguments 0]]]} text]} {
        puts stderr "window.tcl: [string map {\n { }} $text]"
        exit 1
    }
    puts $text
}

if {[info script] eq $::argv0} {
    trim::main $::argv
}
