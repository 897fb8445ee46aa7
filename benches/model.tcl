# model against the transistors

package require Tcl 8.6

set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
source [file join $root benches/modulator_post.tcl]
source [file join $root benches/common.tcl]

# master LO at 49 %, or at 50 % with ODEL_MODEL_DUTY=nominal for the model's default terms
set nominal [expr {[info exists env(ODEL_MODEL_DUTY)] && $env(ODEL_MODEL_DUTY) eq "nominal"}]
set duty_lines [expr {$nominal ? {} : [bench::duty_49 xlo.xlobuf]}]

# divider start state, master latch output high unless ODEL_DIVIDER_START=low
set start_high [expr {!([info exists env(ODEL_DIVIDER_START)] && $env(ODEL_DIVIDER_START) eq "low")}]
if {$start_high} {
    set start_ic ".ic v(xlo.xdiv.m_p)=\{vdd\} v(xlo.xdiv.m_n)=\{vdd - 0.4\}"
} else {
    set start_ic ".ic v(xlo.xdiv.m_p)=\{vdd - 0.4\} v(xlo.xdiv.m_n)=\{vdd\}"
}

# maximum time step, halved by ODEL_MODEL_STEP=half for the step check
set max_step [expr {[info exists env(ODEL_MODEL_STEP)] && $env(ODEL_MODEL_STEP) eq "half" ? "5p" : "10p"}]

if {[catch {bench::frozen_code [file join $root trim/frozen.spice]} frozen]} {
    puts stderr "model: $frozen"
    exit 2
}

set quarters {ip in qp qn}
set lo_hz 915.2e6
set settle 25e-9
set periods 16
set steps {full 0.15 half 0.075}
set half_period_ps [expr {0.5e12 / (2.0 * $lo_hz)}]

proc common {title params {duty {}}} {
    global env root
    return [list $title \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root spice/odel.spice]" \
        ".include [file join $root trim/frozen.spice]" \
        ".include [file join $root benches/stimulus.spice]" \
        ".param supply_start = \{vdd\} $params" \
        {*}$duty]
}

# transconductors with the LO stopped, drains held at the supply
proc gm_deck {} {
    global quarters duty_lines
    set lines [common "Odel transconductors, LO stopped" "bb_peak = 0 vlo = 0" $duty_lines]
    lappend lines \
        "XLO VDD 0 LO_P LO_N IBIAS EN TRIM0 TRIM1 TRIM2 LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VBN ENB odel_lo" \
        "XOPIP VDD 0 BB_IP SRC_IP GATE_IP VBN ENB odel_opamp" \
        "XOPIN VDD 0 BB_IN SRC_IN GATE_IN VBN ENB odel_opamp" \
        "XOPQP VDD 0 BB_QP SRC_QP GATE_QP VBN ENB odel_opamp" \
        "XOPQN VDD 0 BB_QN SRC_QN GATE_QN VBN ENB odel_opamp" \
        "XCORE OUT_P OUT_N GATE_IP GATE_IN GATE_QP GATE_QN SRC_IP SRC_IN SRC_QP SRC_QN" \
        "+ LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VDD 0 odel_core" \
        "VOUTP VDD OUT_P 0" \
        "VOUTN VDD OUT_N 0" \
        ".control"
    foreach quarter $quarters {
        lappend lines \
            "dc VB[string toupper $quarter] 0.15 0.45 0.0375" \
            "let idrain = i(voutp) + i(voutn)" \
            "let vin = v(bb_$quarter)" \
            "set wr_singlescale" \
            "set wr_vecnames" \
            "wrdata gm_$quarter.dat vin idrain"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# whole macro; params set the baseband, stop and window in seconds, duty the
# lines that hold the master LO off 50 %
proc macro_deck {title params stop window duty} {
    global start_ic max_step
    set lines [common $title $params $duty]
    lappend lines \
        "XLO VDD 0 LO_P LO_N IBIAS EN TRIM0 TRIM1 TRIM2 LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VBN ENB odel_lo" \
        "XRF VDD 0 BB_IP BB_IN BB_QP BB_QN RF_P RF_N LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VBN ENB odel_rf" \
        "RLOAD RF_P RF_N 100" \
        $start_ic \
        ".save v(RF_P) v(RF_N) v(VDD) i(VSUP) v(LO2_P) v(LO2_N) v(LOI_P) v(LOI_N) v(LOQ_P) v(LOQ_N)" \
        ".option method=gear" \
        ".option klu" \
        ".control" \
        "tran 2p [format %.6gn [expr {$stop * 1e9}]] [format %.6gn [expr {($stop - $window) * 1e9}]] $max_step" \
        "let vload = v(rf_p) - v(rf_n)" \
        "let vsup = v(vdd)" \
        "let isup = -i(vsup)"
    foreach net {lo2_p lo2_n loi_p loi_n loq_p loq_n} {
        lappend lines "let $net = v($net)"
    }
    lappend lines \
        "linearize vload vsup isup lo2_p lo2_n loi_p loi_n loq_p loq_n" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata modulator.dat vload vsup isup lo2_p lo2_n loi_p loi_n loq_p loq_n" \
        ".endc" ".end"
    return [join $lines \n]
}

proc write_deck {folder text} {
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle $text
    close $handle
}

# block runs and the transistor run, side by side
set conversion_window [expr {$periods / $lo_hz}]
set conversion_stop [expr {$settle + $conversion_window}]
write_deck [file join $dir gm] [gm_deck]
write_deck [file join $dir conv_zero] [macro_deck "Odel conversion, no baseband" "bb_peak = 0" \
    $conversion_stop $conversion_window $duty_lines]
# each axis stepped differentially, so that the total current stays as in the
# tone, by two step sizes, so that the conversion's bend with current is fitted
# and left out of the small-signal terms
set axes {i {ip in} q {qp qn}}
set conversion_runs {}
foreach {axis pair} $axes {
    lassign $pair positive negative
    foreach {size step} $steps {
        foreach {sense sign} {up 1 down -1} {
            set name conv_${axis}_${size}_$sense
            set dc "bb_${positive}_dc = [expr {$sign * $step}] bb_${negative}_dc = [expr {-$sign * $step}]"
            write_deck [file join $dir $name] [macro_deck "Odel conversion, $axis axis stepped $size $sense" \
                "bb_peak = 0 $dc" $conversion_stop $conversion_window $duty_lines]
            lappend conversion_runs $name
        }
    }
}
set tone_window [expr {64.0 / $lo_hz}]
write_deck [file join $dir transistor] [macro_deck "Odel modulator, single sideband" "bb_peak = 0.15" \
    [expr {$settle + $tone_window}] $tone_window $duty_lines]

# the shipped terms are held against the master LO as the circuit sets it
if {$nominal} {
    set circuit_run transistor
    set tone_runs {transistor}
} else {
    set circuit_run circuit
    set tone_runs {transistor circuit}
    write_deck [file join $dir circuit] [macro_deck "Odel modulator, single sideband, duty loop alone" \
        "bb_peak = 0.15" [expr {$settle + $tone_window}] $tone_window {}]
}

set failed [bench::side_by_side $dir [list {*}$tone_runs gm conv_zero {*}$conversion_runs]]
foreach name $failed {
    puts stderr "model: ngspice failed in $name, see $name/run.log"
}
if {[llength $failed] > 0} {
    exit 1
}

# plain table of numbers with a header line
proc read_table {path columns} {
    if {[catch {open $path r} handle]} {
        error "cannot read $path"
    }
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [lmap field [regexp -all -inline {\S+} [lindex $lines 0]] {modulator::column_name $field}]
    foreach column $columns {
        set index($column) [lsearch -exact $names $column]
        if {$index($column) < 0} {
            error "$path: no column $column"
        }
        set data($column) {}
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "$path: short line '$line'"
        }
        foreach column $columns {
            set value [lindex $line $index($column)]
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number"
            }
            lappend data($column) $value
        }
    }
    return [array get data]
}

# least-squares cubic in u = v - 0.3 by the normal equations
proc cubic_fit {us values} {
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    foreach u $us value $values {
        for {set row 0} {$row < 4} {incr row} {
            for {set column 0} {$column < 4} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + pow($u, $row + $column)}]
            }
            set matrix($row,4) [expr {$matrix($row,4) + $value * pow($u, $row)}]
        }
    }
    for {set pivot 0} {$pivot < 4} {incr pivot} {
        for {set row [expr {$pivot + 1}]} {$row < 4} {incr row} {
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column < 5} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    set result {0 0 0 0}
    for {set row 3} {$row >= 0} {incr row -1} {
        set sum $matrix($row,4)
        for {set column [expr {$row + 1}]} {$column < 4} {incr column} {
            set sum [expr {$sum - $matrix($row,$column) * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / $matrix($row,$row)}]
    }
    return $result
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    cmul $a [list [expr {$br / $norm}] [expr {-$bi / $norm}]]
}
proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc cscale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}
proc cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# output phasor at the LO over whole periods, turned so that the master LO sits
# at zero phase on the I top-gate LO's cycle
# The top-gate LO itself moves with the core's currents, by 0.03 deg between a run
# of the I axis and one of the Q axis at tt, so it would read as I/Q error; the
# master LO moves under 0.001 deg, and the top-gate LO only picks its cycle.
proc conversion {path} {
    global periods lo_hz
    set data [modulator::read_waveform $path]
    set time [dict get $data time]
    set start [lindex $time 0]
    set stop [expr {$start + $periods / $lo_hz}]
    set omega [expr {2.0 * acos(-1.0) * $lo_hz}]
    set output {0.0 0.0}
    set divider {0.0 0.0}
    set master {0.0 0.0}
    set count 0
    foreach now $time load [dict get $data vload] p [dict get $data loi_p] n [dict get $data loi_n] \
            master_p [dict get $data lo2_p] master_n [dict get $data lo2_n] {
        if {$now >= $stop} {
            break
        }
        set angle [expr {$omega * ($now - $start)}]
        set rotor [list [expr {cos($angle)}] [expr {-sin($angle)}]]
        set output [cadd $output [cscale $rotor $load]]
        set divider [cadd $divider [cscale $rotor [expr {$p - $n}]]]
        set master [cadd $master [cscale [cmul $rotor $rotor] [expr {$master_p - $master_n}]]]
        incr count
    }
    if {$count < 100 * $periods} {
        error "$path: $count samples in $periods LO periods"
    }
    set output [cscale $output [expr {2.0 / $count}]]

    # half the master LO's phase, or that plus half a turn, whichever is nearer the divider's
    set half [expr {0.5 * atan2([lindex $master 1], [lindex $master 0])}]
    set reference [list [expr {cos($half)}] [expr {sin($half)}]]
    set along [lindex [cmul $divider [list [lindex $reference 0] [expr {-[lindex $reference 1]}]]] 0]
    if {$along < 0.0} {
        set reference [cscale $reference -1.0]
    }
    cdiv $output $reference
}

if {[catch {
    # quarter gain: linear and cubic terms of the drain current
    foreach quarter $quarters {
        set data [read_table [file join $dir gm gm_$quarter.dat] {vin idrain}]
        set us [lmap v [dict get $data vin] {expr {$v - 0.3}}]
        lassign [cubic_fit $us [dict get $data idrain]] i0 g1($quarter) g2 g3($quarter)
        puts [format "quarter %s gain %.4f mA/V cubic %.4f mA/V3 current %.4f mA" \
            $quarter [expr {$g1($quarter) * 1e3}] [expr {$g3($quarter) * 1e3}] [expr {$i0 * 1e3}]]
    }

    # each axis's output per volt of differential input, stepped either side of
    # its bias, and its conversion of the current difference to the load
    set carrier [conversion [file join $dir conv_zero modulator.dat]]
    foreach {axis pair} $axes {
        lassign $pair positive negative
        foreach {size step} $steps {
            set up [conversion [file join $dir conv_${axis}_${size}_up modulator.dat]]
            set down [conversion [file join $dir conv_${axis}_${size}_down modulator.dat]]
            set swing($axis,$size) [cscale [csub $up $down] [expr {1.0 / (4.0 * $step)}]]
            set current 0.0
            foreach quarter $pair {
                set current [expr {$current + $g1($quarter) * $step + $g3($quarter) * $step ** 3}]
            }
            set convert [cscale [csub $up $down] [expr {1.0 / $current}]]
            puts [format "axis %s step %.3f V conversion %.2f ohm at %.3f deg" $axis $step [cabs $convert] \
                [expr {atan2([lindex $convert 1], [lindex $convert 0]) * 180.0 / acos(-1.0)}]]
        }

        # linear and cubic in the differential input v = 2 step
        set v_full [expr {2.0 * [dict get $steps full]}]
        set v_half [expr {2.0 * [dict get $steps half]}]
        set bend($axis) [cscale [csub $swing($axis,full) $swing($axis,half)] \
            [expr {1.0 / ($v_full ** 2 - $v_half ** 2)}]]
        set linear($axis) [csub $swing($axis,full) [cscale $bend($axis) [expr {$v_full ** 2}]]]
    }

    # I and Q axes, per volt and per volt cubed of differential input
    set alpha $linear(i)
    set beta $linear(q)
    set alpha3 $bend(i)
    set beta3 $bend(q)

    # y = a x + b conj(x) + c + d conj(x)^3
    set j_beta [list [expr {-[lindex $beta 1]}] [lindex $beta 0]]
    set gain [cscale [csub $alpha $j_beta] 0.5]
    set image [cscale [cadd $alpha $j_beta] 0.5]
    set j_beta3 [list [expr {-[lindex $beta3 1]}] [lindex $beta3 0]]
    set im3 [cscale [csub $alpha3 $j_beta3] 0.125]

    # transistor runs and the window margins
    lassign [modulator::measure [file join $dir transistor modulator.dat]] transistor
    lassign [modulator::measure [file join $dir $circuit_run modulator.dat]] circuit
    set early [expr {min([dict get $transistor td_loi_ps], [dict get $transistor td_loq_ps])}]
    set late [expr {$half_period_ps - max([dict get $transistor td_loi_ps], [dict get $transistor td_loq_ps])}]

    # master-LO duty at the core's gates in the transistor run
    set data [modulator::read_waveform [file join $dir transistor modulator.dat]]
    set time [dict get $data time]
    set count [expr {[llength $time] - 1}]
    set step [expr {([lindex $time end] - [lindex $time 0]) / $count}]
    set edges [modulator::crossings $time [dict get $data lo2_p] [dict get $data lo2_n] $count $step]
    set high 0.0
    set cycles 0
    foreach {at direction} $edges {next_at next_direction} [concat [lrange $edges 2 end] [lrange $edges 0 1]] {
        if {$direction > 0} {
            set width [expr {$next_at - $at}]
            if {$width < 0} {
                set width [expr {$width + $count * $step}]
            }
            set high [expr {$high + $width}]
            incr cycles
        }
    }
    if {$cycles == 0} {
        error "no rising master-LO crossing in the transistor run"
    }
    set duty_error_ps [expr {($high / $cycles) * 1e12 - $half_period_ps}]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# the model in Verilator with the modulator's tone
set build [file join $dir verilator]
file delete -force $build
file mkdir $build
set terms [list \
    GAIN_RE [lindex $gain 0] GAIN_IM [lindex $gain 1] \
    IMAGE_RE [lindex $image 0] IMAGE_IM [lindex $image 1] \
    CARRIER_RE [lindex $carrier 0] CARRIER_IM [lindex $carrier 1] \
    IM3_RE [lindex $im3 0] IM3_IM [lindex $im3 1] \
    TRIM_FROZEN $frozen EARLY_MARGIN_PS $early LATE_MARGIN_PS $late]
set overrides [join [lmap {name value} $terms {format ".%s(%.9g)" $name $value}] ",\n        "]

# terms for model/odel.sv, which make model-terms writes from a run at 50 %
set handle [open [file join $dir terms.txt] w]
foreach {name value} $terms {
    if {$name ne "TRIM_FROZEN"} {
        puts $handle [format "%s %.6g" $name $value]
    }
}
close $handle

# the bench's terms in dut, the shipped default terms in shipped
set handle [open [file join $build model_top.sv] w]
puts $handle [string map [list @OVERRIDES@ $overrides @FROZEN@ $frozen] {
module model_top;
    localparam int SAMPLES = 256;
    localparam real PI = 3.14159265358979323846;
    real x_i, x_q, y_i, y_q, shipped_i, shipped_q;
    real sum_re[4], sum_im[4], shipped_re[4], shipped_im[4];
    int offsets[4] = '{1, -1, 0, -3};

    odel_model #(
        @OVERRIDES@
    ) dut (
        .en(1'b1), .trim(3'd@FROZEN@), .x_i(x_i), .x_q(x_q), .y_i(y_i), .y_q(y_q)
    );

    odel_model shipped (
        .en(1'b1), .trim(3'd@FROZEN@), .x_i(x_i), .x_q(x_q), .y_i(shipped_i), .y_q(shipped_q)
    );

    initial begin
        for (int k = 0; k < 4; k++) begin
            sum_re[k] = 0.0;
            sum_im[k] = 0.0;
            shipped_re[k] = 0.0;
            shipped_im[k] = 0.0;
        end
        for (int n = 0; n < SAMPLES; n++) begin
            x_i = 0.3 * $cos(2.0 * PI * n / SAMPLES);
            x_q = 0.3 * $sin(2.0 * PI * n / SAMPLES);
            #1;
            for (int k = 0; k < 4; k++) begin
                real angle;
                angle = 2.0 * PI * offsets[k] * n / SAMPLES;
                sum_re[k] += y_i * $cos(angle) + y_q * $sin(angle);
                sum_im[k] += y_q * $cos(angle) - y_i * $sin(angle);
                shipped_re[k] += shipped_i * $cos(angle) + shipped_q * $sin(angle);
                shipped_im[k] += shipped_q * $cos(angle) - shipped_i * $sin(angle);
            end
        end
        for (int k = 0; k < 4; k++) begin
            $display("bin %0d %.12e %.12e", offsets[k], sum_re[k] / SAMPLES, sum_im[k] / SAMPLES);
            $display("shipped %0d %.12e %.12e", offsets[k], shipped_re[k] / SAMPLES, shipped_im[k] / SAMPLES);
        end
        $finish;
    end
endmodule
}]
close $handle
if {[catch {exec verilator --binary --timing -j 1 -Wno-fatal --Mdir [file join $build obj] \
        -o model_top --top-module model_top [file join $root model/odel.sv] [file join $build model_top.sv] \
        > [file join $build build.log] 2>@1} message]} {
    puts stderr "model: Verilator build failed, see verilator/build.log"
    exit 1
}
if {[catch {exec [file join $build obj model_top]} output]} {
    puts stderr "model: the model run failed: $output"
    exit 1
}
foreach line [split $output \n] {
    if {[regexp {^bin (-?\d+) (\S+) (\S+)$} $line -> bin re im]} {
        set model($bin) [list $re $im]
    } elseif {[regexp {^shipped (-?\d+) (\S+) (\S+)$} $line -> bin re im]} {
        set shipped($bin) [list $re $im]
    }
}
foreach bin {1 -1 0 -3} {
    foreach instance {model shipped} {
        if {![info exists ${instance}($bin)]} {
            puts stderr "model: the model run printed no $instance bin $bin"
            exit 1
        }
    }
}

# model against a transistor run, each side's figures under its own prefix
proc compare {model_prefix bins transistor_prefix transistor error_name} {
    upvar $bins bin
    set wanted [cabs $bin(1)]
    set model_irr [expr {20.0 * log10($wanted / [cabs $bin(-1)])}]
    set transistor_irr [dict get $transistor irr_dbc]
    puts [format "%s_pout_dbm = %.2f" $model_prefix [modulator::dbm $wanted]]
    puts [format "%s_pout_dbm = %.2f" $transistor_prefix [dict get $transistor pout_dbm]]
    foreach {name offset} {carrier 0 cim3 -3} {
        puts [format "%s_%s_dbc = %.2f" $model_prefix $name [expr {20.0 * log10([cabs $bin($offset)] / $wanted)}]]
        puts [format "%s_%s_dbc = %.2f" $transistor_prefix $name [dict get $transistor ${name}_dbc]]
    }
    puts [format "%s_irr_dbc = %.2f" $transistor_prefix $transistor_irr]
    puts [format "%s_irr_dbc = %.2f" $model_prefix $model_irr]
    puts [format "%s = %.2f" $error_name [expr {abs($model_irr - $transistor_irr)}]]
}

# figures
puts [format "terms a %.6e%+.6ej b %.6e%+.6ej c %.6e%+.6ej d %.6e%+.6ej" \
    {*}$gain {*}$image {*}$carrier {*}$im3]
puts [format "window margins early %.1f ps late %.1f ps" $early $late]
puts [format "master LO %s, divider start %s, maximum step %s" \
    [expr {$nominal ? "50 %" : "49 % with the sense load"}] [expr {$start_high ? "high" : "low"}] $max_step]
puts [format "master_duty_error_ps = %.2f" $duty_error_ps]
compare model model transistor $transistor irr_error_db

# shipped default terms against the master LO as the duty loop sets it
compare shipped shipped circuit $circuit shipped_irr_error_db
