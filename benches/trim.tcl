# trim sweep on a die with divider I/Q skew, then the production window
# procedure on its image rejection; a clean die at the frozen code and its
# neighbours gives the skew leakage

set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
source [file join $root benches/common.tcl]

if {[catch {bench::frozen_code [file join $root trim/frozen.spice]} frozen]} {
    puts stderr "trim: $frozen"
    exit 2
}

# skew: extra kit capacitance on the I drive's predriver outputs inside the
# divider, ahead of the coupling capacitors, so it delays the I phase without
# dividing down the top-gate swing
set skew_cap "sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7"

# records only: an argument runs the frozen code and its neighbours at half the
# maximum time step (half_step) or with the window 10 ns later (late_window)
set variant [expr {$argc > 0 ? [lindex $argv 0] : "sweep"}]
array set transient {
    sweep {tran 2p 94.9301n 25n 10p}
    half_step {tran 1p 94.9301n 25n 5p}
    late_window {tran 2p 104.9301n 35n 10p}
}
if {![info exists transient($variant)]} {
    puts stderr "trim: variant '$variant' is not one of [lsort [array names transient]]"
    exit 2
}

proc deck {code skewed} {
    global env root skew_cap transient variant
    set skew [expr {$skewed ? [list "XSKEWP xlo.xdiv.i9_p 0 $skew_cap" "XSKEWN xlo.xdiv.i9_n 0 $skew_cap"] : {}}]
    return [join [list \
        "Odel trim sweep, code $code, [expr {$skewed ? {divider I/Q skew} : {clean die}}]" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root spice/odel.spice]" \
        ".param trim_code = $code supply_start = \{vdd\} bb_peak = 0.15" \
        ".include [file join $root benches/stimulus.spice]" \
        "XLO VDD 0 LO_P LO_N IBIAS EN TRIM0 TRIM1 TRIM2 LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VBN ENB odel_lo" \
        "XRF VDD 0 BB_IP BB_IN BB_QP BB_QN RF_P RF_N LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VBN ENB odel_rf" \
        {*}$skew \
        "RLOAD RF_P RF_N 100" \
        ".ic v(xlo.xdiv.m_p)=\{vdd\} v(xlo.xdiv.m_n)=\{vdd - 0.4\}" \
        ".save v(RF_P) v(RF_N) v(VDD) i(VSUP) v(LO2_P) v(LO2_N) v(LOI_P) v(LOI_N) v(LOQ_P) v(LOQ_N)" \
        ".option method=gear" \
        ".option klu" \
        ".control" \
        "set num_threads=1" \
        $transient($variant) \
        "let vload = v(rf_p) - v(rf_n)" \
        "let vsup = v(vdd)" \
        "let isup = -i(vsup)" \
        "let lo2_p = v(lo2_p)" \
        "let lo2_n = v(lo2_n)" \
        "let loi_p = v(loi_p)" \
        "let loi_n = v(loi_n)" \
        "let loq_p = v(loq_p)" \
        "let loq_n = v(loq_n)" \
        "linearize vload vsup isup lo2_p lo2_n loi_p loi_n loq_p loq_n" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata modulator.dat vload vsup isup lo2_p lo2_n loi_p loi_n loq_p loq_n" \
        ".endc" \
        ".end"] \n]
}

proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# the skewed die at every code, and a clean die at the frozen code and its neighbours
set neighbours {}
foreach code [list [expr {$frozen - 1}] $frozen [expr {$frozen + 1}]] {
    if {$code >= 0 && $code <= 7} {
        lappend neighbours $code
    }
}
set codes [expr {$variant eq "sweep" ? {0 1 2 3 4 5 6 7} : $neighbours}]

# The leakage needs both dies at the neighbours, so those pairs start first and
# the rest of the sweep fills the slots they leave.
set runs {}
foreach code $neighbours {
    lappend runs clean$code $code 0 code$code $code 1
}
foreach code $codes {
    if {$code ni $neighbours} {
        lappend runs code$code $code 1
    }
}
set folders {}
foreach {folder code skewed} $runs {
    file delete -force [file join $dir $folder]
    file mkdir [file join $dir $folder]
    set handle [open [file join $dir $folder run.sp] w]
    puts $handle [deck $code $skewed]
    close $handle
    lappend folders $folder
}
set failed [bench::side_by_side $dir $folders]
foreach folder $failed {
    puts stderr "trim: ngspice failed in $folder, see $folder/run.log"
}
if {[llength $failed] > 0} {
    exit 1
}

# measure each run
set results [dict create]
foreach folder $folders {
    set data [file join $dir $folder modulator.dat]
    if {[catch {exec tclsh [file join $root benches/modulator_post.tcl] $data} output]} {
        puts stderr "trim: the post failed in $folder: $output"
        exit 1
    }
    set values [figures $output]
    foreach name {irr_dbc edge_margin_loi_ps edge_margin_loq_ps td_loi_ps td_loq_ps lead_loi_ps lead_loq_ps image_re_ppm image_im_ppm} {
        if {![dict exists $values $name]} {
            puts stderr "trim: no $name in $folder"
            exit 1
        }
    }
    dict set results $folder $values
}

proc image_text {values} {
    set re [expr {[dict get $values image_re_ppm] * 1e-6}]
    set im [expr {[dict get $values image_im_ppm] * 1e-6}]
    format "image %.2f dBc at %.1f deg" [expr {20.0 * log10(max(hypot($re, $im), 1e-15))}] \
        [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
}

set csv [open [file join $dir sweep.csv] w]
puts $csv "code,irr_dbc"
foreach code $codes {
    set values [dict get $results code$code]
    puts $csv "$code,[dict get $values irr_dbc]"
    puts [format "code %d irr %.2f dBc, %s, margin loi %.1f loq %.1f ps, td loi %.1f loq %.1f ps" $code \
        [dict get $values irr_dbc] [image_text $values] [dict get $values edge_margin_loi_ps] \
        [dict get $values edge_margin_loq_ps] [dict get $values td_loi_ps] [dict get $values td_loq_ps]]
}
close $csv

# top-gate crossings in their half-periods at the frozen code and its neighbours
foreach code $neighbours {
    set values [dict get $results code$code]
    puts [format "code %d position loi %.1f ps after, %.1f ps before; loq %.1f ps after, %.1f ps before" $code \
        [dict get $values td_loi_ps] [dict get $values lead_loi_ps] [dict get $values td_loq_ps] [dict get $values lead_loq_ps]]
}

# skew leakage at the frozen code and its neighbours
set worst_leak {}
foreach code $neighbours {
    set clean [dict get $results clean$code]
    if {[catch {bench::skew_leakage $clean [dict get $results code$code] 915.2e6} leak]} {
        puts stderr "trim: code $code: $leak"
        exit 1
    }
    puts [format "code %d clean irr %.2f dBc, %s, b0 %.3f ps at %.1f deg, b1 %.3f ps at %.1f deg, skew %.2f ps, leakage %.2f %%" \
        $code [dict get $clean irr_dbc] [image_text $clean] [dict get $leak b0_ps] [dict get $leak b0_deg] \
        [dict get $leak b1_ps] [dict get $leak b1_deg] [dict get $leak tau_ps] [dict get $leak leak_pct]]
    if {$worst_leak eq {} || [dict get $leak leak_pct] > $worst_leak} {
        set worst_leak [dict get $leak leak_pct]
    }
}
puts [format "skew_leak_pct = %.3f" $worst_leak]
if {$variant ne "sweep"} {
    puts "$variant record: the frozen code and its neighbours only, no window or step"
    exit 0
}

# production window procedure
if {[catch {exec tclsh [file join $root trim/window.tcl] [file join $dir sweep.csv]} output]} {
    puts stderr "trim: window procedure failed: $output"
    exit 1
}
set window [figures $output]
foreach name {chosen_code window_low window_high best_irr_dbc} {
    if {![dict exists $window $name]} {
        puts stderr "trim: window procedure printed no $name"
        exit 1
    }
}
puts [format "window from %s to %s, clipped %s, chosen code %s, frozen code %s" \
    [dict get $window window_low] [dict get $window window_high] \
    [dict get $window clipped] [dict get $window chosen_code] $frozen]

# loss at the frozen code and its neighbours
set worst {}
foreach code [list [expr {$frozen - 1}] $frozen [expr {$frozen + 1}]] {
    if {$code < 0 || $code > 7} continue
    set irr [dict get $results code$code irr_dbc]
    if {$worst eq {} || $irr < $worst} {
        set worst $irr
    }
}
puts [format "window_loss_db = %.3f" [expr {[dict get $window best_irr_dbc] - $worst}]]
puts "frozen_code_error = [expr {abs([dict get $window chosen_code] - $frozen)}]"

# trim step from the Q-phase delay, which carries no skew capacitance
set steps {}
for {set code 1} {$code < 8} {incr code} {
    set step [expr {[dict get $results code$code td_loq_ps] - [dict get $results code[expr {$code - 1}] td_loq_ps]}]
    # a top-gate crossing repeats every master period, so td wraps by 546.3 ps
    if {$step < -273.2} {
        set step [expr {$step + 546.3}]
    } elseif {$step > 273.2} {
        set step [expr {$step - 546.3}]
    }
    lappend steps $step
}
set steps [lsort -real $steps]
puts [format "step_min_ps = %.2f" [lindex $steps 0]]
puts [format "step_max_ps = %.2f" [lindex $steps end]]
