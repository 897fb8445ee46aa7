package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches logic.tcl]
source $script
set cases [file join $root tests cases logic]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odel-logic-[pid]]
file mkdir $scratch

proc case_text {name} {
    logic::read_file [file join $::cases $name]
}

# stand-ins for the simulators: each bench log comes from a case file, and the
# arguments each tool was given are kept beside the run. The script sees only
# their folder on PATH, because the machine has a second verilator and iverilog
# in /usr/bin.
set tools [file join $scratch tools]
file mkdir $tools
foreach {name body} {
    verilator {
        echo "$@" > "$LOGIC_RUN/verilator.args"
        [ "${LOGIC_VERILATOR_STATUS:-0}" = 0 ] || { echo "%Error: stand-in build error"; exit 1; }
        while [ $# -gt 0 ]; do [ "$1" = -Mdir ] && folder=$2; shift; done
        mkdir -p "$folder"
        printf '#!/bin/sh\nPATH=/usr/bin:/bin\ncat "$LOGIC_BENCH_CASE"\nexit ${LOGIC_BENCH_STATUS:-0}\n' > "$folder/odel_ctrl_tb"
        chmod +x "$folder/odel_ctrl_tb"
    }
    iverilog {
        echo "$@" > "$LOGIC_RUN/iverilog.args"
    }
    vvp {
        cat "$LOGIC_RESET_CASE"
    }
} {
    set channel [open [file join $tools $name] w]
    puts $channel "#!/bin/sh\nPATH=/usr/bin:/bin\n[string trim $body]"
    close $channel
    file attributes [file join $tools $name] -permissions 0755
}
set no_tools [file join $scratch no_tools]
file mkdir $no_tools

# runs the script in its own tclsh; returns the exit code, standard output and the run folder
proc run_script {bench reset args} {
    set run [file join $::scratch run[incr ::run_count]]
    set options [dict merge [list path $::tools folder $run] $args]
    set command [list env -u SIGNOFF_DIR PATH=[dict get $options path] \
        LOGIC_RUN=$run \
        LOGIC_BENCH_CASE=[file join $::cases $bench] \
        LOGIC_RESET_CASE=[file join $::cases $reset]]
    foreach {name variable} {signoff_dir SIGNOFF_DIR verilator_status LOGIC_VERILATOR_STATUS bench_status LOGIC_BENCH_STATUS} {
        if {[dict exists $options $name]} {
            lappend command $variable=[dict get $options $name]
        }
    }
    lappend command [info nameofexecutable] $::script
    if {[dict get $options folder] ne ""} {
        lappend command [dict get $options folder]
    }
    file mkdir $run
    set code [catch {exec {*}$command 2>/dev/null} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
    }
    return [list $code $output $run]
}

proc figures_in {text} {
    regexp -all -line {^\w+ = } $text
}

# frozen code

test logic-frozen-1 {the trim code is read from a deck line among others} -body {
    bench::frozen_code [file join $cases frozen_five.spice]
} -result 5

test logic-frozen-2 {a deck without trim_code is an error} -body {
    bench::frozen_code [file join $cases frozen_none.spice]
} -returnCodes error -match glob -result {no trim_code in *}

test logic-frozen-3 {a code outside 0 to 7 is an error} -body {
    bench::frozen_code [file join $cases frozen_nine.spice]
} -returnCodes error -match glob -result {trim_code 9 in * is not a code from 0 to 7}

# bench log

test logic-parse-1 {a clean bench log} -body {
    logic::parse [case_text bench_pass.log] failures failed:
} -result {0 {}}

test logic-parse-2 {failures come with their lines} -body {
    lassign [logic::parse [case_text bench_failures.log] failures failed:] count lines
    list $count [llength $lines] [lindex $lines 0]
} -result {2 2 {failed: word 5a: en 0 trim 3 atten 0 spare 0, expected en 0 trim 5 atten 5 spare 0}}

test logic-parse-3 {a value that is not a whole number} -body {
    logic::parse [case_text bench_garbled.log] failures failed:
} -returnCodes error -result {unparsed line: failures = 2x}

test logic-parse-4 {a log that ends before the figure} -body {
    logic::parse [case_text bench_no_figure.log] failures failed:
} -returnCodes error -result {no failures printed}

test logic-parse-5 {a count that disagrees with the failure lines} -body {
    logic::parse [case_text bench_miscount.log] failures failed:
} -returnCodes error -result {failures = 2 printed with 1 lines starting 'failed:'}

test logic-parse-6 {a figure printed twice} -body {
    logic::parse [case_text bench_twice.log] failures failed:
} -returnCodes error -result {failures printed 2 times}

test logic-parse-7 {a simulator error line voids the log} -body {
    logic::parse [case_text bench_error.log] failures failed:
} -returnCodes error -match glob -result {simulator error: %Error: *}

# reset log

test logic-parse-8 {a clean reset log} -body {
    logic::parse [case_text reset_pass.log] unknown_outputs unknown:
} -result {0 {}}

test logic-parse-9 {unknown outputs come with their lines} -body {
    lassign [logic::parse [case_text reset_unknown.log] unknown_outputs unknown:] count lines
    list $count $lines
} -result {2 {{unknown: released with CSN unknown: trim[1] is x} {unknown: released with CSN unknown: spare is z}}}

# whole script on stand-in simulators

test logic-main-1 {clean logs give both figures and nothing else} -body {
    lassign [run_script bench_pass.log reset_pass.log] code output
    list $code $output
} -result {0 {failures = 0
unknown_outputs = 0}}

test logic-main-2 {failure lines are passed on ahead of the figures} -body {
    lassign [run_script bench_failures.log reset_unknown.log] code output
    list $code [llength [split $output \n]] [lrange [split $output \n] end-1 end]
} -result {0 6 {{failures = 2} {unknown_outputs = 2}}}

test logic-main-3 {the frozen code from trim/frozen.spice reaches both simulators} -body {
    lassign [run_script bench_pass.log reset_pass.log] code output run
    set frozen [bench::frozen_code [file join $root trim frozen.spice]]
    list $code \
        [expr {"-GTRIM_FROZEN=$frozen" in [logic::read_file [file join $run verilator.args]]}] \
        [expr {"odel_ctrl_reset.TRIM_FROZEN=$frozen" in [logic::read_file [file join $run iverilog.args]]}]
} -result {0 1 1}

test logic-main-4 {a missing simulator gives no figure} -body {
    lassign [run_script bench_pass.log reset_pass.log path $no_tools] code output
    list $code [figures_in $output]
} -result {1 0}

test logic-main-5 {a build error gives no figure} -body {
    lassign [run_script bench_pass.log reset_pass.log verilator_status 1] code output
    list $code [figures_in $output]
} -result {1 0}

test logic-main-6 {a bench that exits non-zero after its figure gives no figure} -body {
    lassign [run_script bench_pass.log reset_pass.log bench_status 134] code output
    list $code [figures_in $output]
} -result {1 0}

test logic-main-7 {a missing reset figure withholds the bench figure too} -body {
    lassign [run_script bench_pass.log reset_no_figure.log] code output
    list $code [figures_in $output]
} -result {1 0}

test logic-main-8 {an unparsed bench figure gives no figure} -body {
    lassign [run_script bench_garbled.log reset_pass.log] code output
    list $code [figures_in $output]
} -result {1 0}

test logic-main-9 {without SIGNOFF_DIR or a folder the script stops} -body {
    lassign [run_script bench_pass.log reset_pass.log folder {}] code output
    list $code [figures_in $output]
} -result {2 0}

test logic-main-10 {SIGNOFF_DIR is the run folder when it is set} -body {
    set folder [file join $scratch signoff_dir]
    lassign [run_script bench_pass.log reset_pass.log folder {} signoff_dir $folder] code output
    list $code [file exists [file join $folder bench.log]] [file exists [file join $folder reset.log]]
} -result {0 1 1}

file delete -force $scratch
cleanupTests
