package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set window_script [file join $root trim window.tcl]
set cases [file join $root tests cases]
source $window_script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odel-window-[pid]]
file mkdir $scratch

proc window_of {values} {
    set result [trim::window $values]
    list [dict get $result best_code] \
        [format %.2f [dict get $result window_low]] \
        [format %.2f [dict get $result window_high]] \
        [dict get $result clipped] [dict get $result chosen_code]
}

# returns {status output}
proc run_window {path} {
    global window_script
    set status [catch {exec [info nameofexecutable] $window_script $path} output]
    return [list $status $output]
}

proc sweep_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# known windows

test window-edges-1 {a sweep with known edges} -body {
    set result [trim::window {40 46 50 51.5 52 51 47 42}]
    list [dict get $result best_code] [dict get $result best_irr_dbc] \
        [expr {abs([dict get $result window_low] - 1.75) < 0.01}] \
        [expr {abs([dict get $result window_high] - 5.50) < 0.01}] \
        [dict get $result clipped] [dict get $result chosen_code]
} -result {4 52.0 1 1 none 4}

test window-edges-2 {a window steep on the low side centres above the best code} -body {
    window_of {47.5 52 51.8 51.2 50.4 49.4 48.2 46}
} -result {1 0.33 5.33 none 3}

test window-edges-3 {a window steep on the high side centres below the best code} -body {
    window_of {46 48.2 49.4 50.4 51.2 51.8 52 47.5}
} -result {6 1.67 6.67 none 4}

test window-edges-4 {a centre halfway between codes goes to the lower code} -body {
    window_of {40 44 47 50 49.5 47 44 40}
} -result {3 2.00 5.00 none 3}

test window-edges-5 {an edge that lands exactly on a code is not clipped} -body {
    window_of {49 51 52 51.5 50.5 49.5 48 45}
} -result {2 0.00 5.33 none 3}

# clipped windows

test window-clip-1 {a window that runs off the top of the code range} -body {
    window_of {38 41 44 47 49.5 51 52 51.5}
} -result {6 3.80 7.00 high 5}

test window-clip-2 {a window that runs off the bottom of the code range} -body {
    window_of {51.5 52 51 49.5 47 44 41 38}
} -result {1 0.00 3.20 low 2}

# best at either end

test window-end-1 {the best code is the first code} -body {
    window_of {50 49 48 46 44 42 40 38}
} -result {0 0.00 2.50 low 1}

test window-end-2 {the best code is the last code} -body {
    window_of {38 40 42 44 46 48 49 50}
} -result {7 4.50 7.00 high 6}

test window-end-3 {a tie for best goes to the lower code} -body {
    lindex [window_of {40 44 49 52 50 52 45 41}] 0
} -result 3

test window-end-4 {an equal best at both ends takes the window at code 0} -body {
    window_of {50 48 45 44 44 45 48 50}
} -result {0 0.00 1.33 low 1}

# sweeps that must fail

test window-fail-1 {a flat sweep with scatter has no 3 dB edge} -body {
    trim::window {40.2 40.9 39.8 41.0 40.5 39.6 40.7 40.1}
} -returnCodes error -match glob -result "no 3 dB edge on either side of best code 3*cannot be seen"

test window-fail-2 {fewer than eight values} -body {
    trim::window {40 46 50 51.5 52 51 47}
} -returnCodes error -result "expected 8 image rejection values, got 7"

test window-fail-3 {a value that is not a number} -body {
    trim::window {40 46 50 51.5 52 nan 47 42}
} -returnCodes error -result "image rejection 'nan' is not a number"

# files

test window-file-1 {the sweep file gives the report in order} -body {
    run_window [file join $cases trim_sweep.csv]
} -result [list 0 [join {
    {best_code = 4}
    {best_irr_dbc = 52.0}
    {window_low = 1.75}
    {window_high = 5.50}
    {clipped = none}
    {chosen_code = 4}} \n]]

test window-file-2 {a clipped window is reported from a file} -body {
    lindex [run_window [sweep_file clipped.csv "code,irr_dbc\n0,38\n1,41\n2,44\n3,47\n4,49.5\n5,51\n6,52\n7,51.5\n"]] 1
} -match glob -result "*clipped = high\nchosen_code = 5"

test window-file-3 {a truncated log fails} -body {
    run_window [file join $cases trim_truncated.csv]
} -match glob -result "1 {window.tcl: *trim_truncated.csv: truncated sweep, no row for code 6, 7}"

test window-file-4 {a garbled line fails} -body {
    run_window [file join $cases trim_garbled.csv]
} -match glob -result "1 {window.tcl: *trim_garbled.csv line 5: expected 2 fields, found 3 in '3,51.5 4,52.0'}"

test window-file-5 {a value that is not a number fails} -body {
    run_window [sweep_file word.csv "code,irr_dbc\n0,40\n1,46\n2,fifty\n3,51.5\n4,52\n5,51\n6,47\n7,42\n"]
} -match glob -result "1 {*word.csv line 4: image rejection 'fifty' is not a number}"

test window-file-6 {a code outside 0 to 7 fails} -body {
    run_window [sweep_file range.csv "code,irr_dbc\n0,40\n1,46\n2,50\n3,51.5\n4,52\n5,51\n6,47\n8,42\n"]
} -match glob -result "1 {*range.csv line 9: code '8' is not a code from 0 to 7}"

test window-file-7 {a duplicate code fails} -body {
    run_window [sweep_file duplicate.csv "code,irr_dbc\n0,40\n1,46\n2,50\n3,51.5\n4,52\n5,51\n6,47\n5,42\n"]
} -match glob -result "1 {*duplicate.csv line 9: code 5 appears twice}"

test window-file-8 {a missing header fails} -body {
    run_window [sweep_file no_header.csv "0,40\n1,46\n2,50\n3,51.5\n4,52\n5,51\n6,47\n7,42\n"]
} -match glob -result "1 {*no_header.csv line 1: no column code in the header '0,40'}"

test window-file-9 {a wrong header fails} -body {
    run_window [sweep_file wrong_header.csv "code,irr_db\n0,40\n1,46\n2,50\n3,51.5\n4,52\n5,51\n6,47\n7,42\n"]
} -match glob -result "1 {*wrong_header.csv line 1: no column irr_dbc in the header 'code,irr_db'}"

test window-file-10 {an empty file fails} -body {
    run_window [sweep_file empty.csv "# nothing logged\n\n"]
} -match glob -result "1 {*empty.csv: no header line with the columns code and irr_dbc}"

test window-file-11 {a missing file fails} -body {
    run_window [file join $scratch nothing.csv]
} -match glob -result "1 {window.tcl: cannot read sweep *nothing.csv: *no such file*}"

test window-file-12 {a flat sweep fails from a file} -body {
    run_window [sweep_file flat.csv "code,irr_dbc\n0,40.2\n1,40.9\n2,39.8\n3,41.0\n4,40.5\n5,39.6\n6,40.7\n7,40.1\n"]
} -match glob -result "1 {window.tcl: no 3 dB edge*}"

test window-file-13 {every error is one line on stderr} -body {
    set results {}
    foreach name {trim_truncated.csv trim_garbled.csv} {
        lassign [run_window [file join $cases $name]] status output
        lappend results [llength [split $output \n]]
    }
    set results
} -result {1 1}

# tester logs

test window-log-1 {a tester log with more columns in its own order and comments gives the same window} -body {
    lindex [run_window [file join $cases trim_tester_log.csv]] 1
} -result [join {
    {best_code = 4}
    {best_irr_dbc = 52.0}
    {window_low = 1.75}
    {window_high = 5.50}
    {clipped = none}
    {chosen_code = 4}} \n]

test window-log-2 {the columns are read by name, not by place} -body {
    lindex [run_window [file join $cases trim_swapped_columns.csv]] 1
} -match glob -result "best_code = 6\nbest_irr_dbc = 52*clipped = none\nchosen_code = 4"

test window-log-3 {a log without the image rejection column names it} -body {
    run_window [file join $cases trim_no_irr.csv]
} -match glob -result "1 {window.tcl: *trim_no_irr.csv line 3: no column irr_dbc in the header 'die,site,temp_c,code,irr_db'}"

test window-log-4 {a log without the code column names it} -body {
    run_window [file join $cases trim_no_code.csv]
} -match glob -result "1 {window.tcl: *trim_no_code.csv line 2: no column code in the header 'die,trim,irr_dbc'}"

test window-log-5 {a column named twice fails} -body {
    run_window [sweep_file twice.csv "code,irr_dbc,irr_dbc\n0,40,41\n"]
} -match glob -result "1 {*twice.csv line 1: column irr_dbc appears 2 times in the header}"

test window-log-6 {a row short of the header's columns fails} -body {
    run_window [sweep_file short_row.csv "die,code,irr_dbc\n7,0,40\n7,1\n"]
} -match glob -result "1 {*short_row.csv line 3: expected 3 fields, found 2 in '7,1'}"

file delete -force $scratch
cleanupTests
