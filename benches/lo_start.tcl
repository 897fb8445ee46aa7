# master-LO start levels
# The runs hold the master LO at 49 % at the core's gates, as the model bench
# does, so that the image sits near 37 dBc. At 50 % it sits near the simulation's
# floor, where a change of breakpoints alone moves it by a few dB.

package require Tcl 8.6

set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "lo_start: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
source [file join $root benches/common.tcl]

set handle [open [file join $root benches/modulator.sp]]
set deck [read $handle]
close $handle
set lines [split $deck \n]
set stimulus [lsearch -exact $lines ".include benches/stimulus.spice"]
if {$stimulus < 0} {
    puts stderr "lo_start: benches/modulator.sp no longer includes benches/stimulus.spice"
    exit 2
}

set starts {crossing 0 high 0.3 low -0.3}
foreach {name level} $starts {
    set text [lreplace $lines $stimulus $stimulus \
        ".include [file join $root benches/stimulus.spice]" ".param lo_start = $level" \
        {*}[bench::duty_49 xdut.xlo.xlobuf]]
    set text [lreplace $text 0 0 "Odel modulator, master LO starting at $level V" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    set text [string map [list ".include spice/" ".include $root/spice/" ".include trim/" ".include $root/trim/"] \
        [join $text \n]]
    set folder [file join $dir $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle $text
    close $handle
}
set failed [bench::side_by_side $dir [dict keys $starts]]
foreach name $failed {
    puts stderr "lo_start: ngspice failed for the $name start, see $name/run.log"
}
if {[llength $failed] > 0} {
    exit 1
}

set values {}
foreach {name level} $starts {
    if {[catch {exec tclsh [file join $root benches/modulator_post.tcl] [file join $dir $name modulator.dat]} output]} {
        puts stderr "lo_start: the post failed for the $name start: $output"
        exit 1
    }
    if {![regexp -line {^irr_dbc = (\S+)$} $output -> irr]} {
        puts stderr "lo_start: no irr_dbc for the $name start"
        exit 1
    }
    puts "start $name ($level V): irr $irr dBc"
    lappend values $irr
}
puts [format "lo_start_spread_db = %.2f" [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]]
