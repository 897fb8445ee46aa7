# device sizes, as in the core schematic
set gm_w 120
set gm_l 0.25
set gm_nf 24
set master_w 30
set master_l 0.15
set master_nf 6
set switch_w 30
set switch_l 0.15
set switch_nf 6
set reset_w 30
set reset_l 0.15
set reset_nf 6
set res_w 16
set res_l 18.5

set gds_path build/core/odel_core.gds

# floorplan, in um
set column_pitch 14.2
set slot_pitch 0.65
set slot_width 0.35
set device_gap 0.6
set bar_width 0.44
set bus_width 0.5

# each quarter is split into two columns, placed ABCD DCBA between dummy columns
set columns {dummy I Q IB QB QB IB Q I dummy}

# vertical metal3 slots of a column; each output sits between shields
# The lo nets need no slot: each drives one row of gates, so its gate bars run
# across the array on metal2, and a slot per column would add about 200 fF.
set slots {VSS OUT_P VSS OUT_N VSS - - - - - - - - VSS TA CS TB VSS GATE SRC VDD}
set lo_nets {LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B}

# horizontal metal4 buses, bottom to top; each net has one shield and one partner beside it
set buses {VSS VDD VSS OUT_P VSS OUT_N VSS VSS
    SRC_IP SRC_IN VSS SRC_QP SRC_QN VSS GATE_IP GATE_IN VSS GATE_QP GATE_QN VSS
    CS_I CS_IB VSS CS_Q CS_QB VSS TA_I TA_IB VSS TA_Q TA_QB VSS TB_I TB_IB VSS TB_Q TB_QB VSS}

array set gate_port {I GATE_IP IB GATE_IN Q GATE_QP QB GATE_QN}
array set source_port {I SRC_IP IB SRC_IN Q SRC_QP QB SRC_QN}

# top-pair drains: T1 T2 T3 T4
array set outputs {
    I  {OUT_P OUT_N OUT_P OUT_N}
    IB {OUT_N OUT_P OUT_N OUT_P}
    Q  {OUT_P OUT_N OUT_N OUT_P}
    QB {OUT_N OUT_P OUT_P OUT_N}
}

proc grid {value} {
    format %.3f [expr {0.005 * round($value / 0.005)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# returns width, height and name; magic reports the box in internal units of 5 nm
proc device {name kind parameters} {
    load $name -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $parameters]
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] $name]
}

# devices, each a half of its schematic device
set gm_finger [expr {double($gm_w) / $gm_nf}]
set master_finger [expr {double($master_w) / $master_nf}]
set switch_finger [expr {double($switch_w) / $switch_nf}]
set gm_half [expr {$gm_nf / 2}]
set master_half [expr {$master_nf / 2}]
set switch_half [expr {$switch_nf / 2}]
set reset_finger [expr {double($reset_w) / $reset_nf}]
set reset_half [expr {$reset_nf / 2}]

set gm_size [device odel_core_gm sky130_fd_pr__nfet_01v8_lvt \
    [list w $gm_finger l $gm_l nf $gm_half viagl 100]]
set master_size [device odel_core_master sky130_fd_pr__nfet_01v8_lvt \
    [list w $master_finger l $master_l nf $master_half viagl 100]]
set switch_size [device odel_core_switch sky130_fd_pr__nfet_01v8_lvt \
    [list w $switch_finger l $switch_l nf $switch_half viagl 100]]
set reset_size [device odel_core_reset sky130_fd_pr__nfet_01v8_lvt \
    [list w $reset_finger l $reset_l nf $reset_half viagl 100]]
# the kit's 5.73 um generator draws any width, which extracts as the generic res_high_po
set res_size [device odel_core_res sky130_fd_pr__res_high_po_5p73 \
    [list w [expr {$res_w / 2.0}] l $res_l viagl 100]]

load odel_core -silent
set lo_rows [dict create]

# column geometry
proc slot_x {column slot} {
    global column_pitch slot_pitch slots
    set left [expr {$column * $column_pitch - ([llength $slots] - 1) * $slot_pitch / 2.0}]
    return [expr {$left + $slot * $slot_pitch}]
}

proc column_x {column} {
    global column_pitch
    expr {$column * $column_pitch}
}

proc slot_of {net} {
    global slots
    foreach generic {TA TB CS GATE SRC} {
        if {[string match ${generic}_* $net]} {
            return [lsearch $slots $generic]
        }
    }
    return [lsearch $slots $net]
}

# metal2 bar across the column, with a via2 onto the slot of its net
proc bar {column y net} {
    global bar_width slots lo_nets lo_rows bar_levels
    set x1 [expr {[slot_x $column 0] - 0.3}]
    set x2 [expr {[slot_x $column [expr {[llength $slots] - 1}]] + 0.3}]
    set half [expr {$bar_width / 2.0}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    if {$net in $lo_nets} {
        dict set lo_rows [grid $y] $net
    } else {
        square via2 [slot_x $column [slot_of $net]] $y 0.28
        lappend bar_levels([lindex $slots [slot_of $net]]) $y
    }
}

# the strips are narrower than a via, so widen them around it
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
}

# one MOS half: gate bars on metal1 over the interleaved gate contacts, then
# drain, ring and source bars on metal2. The offsets are where the kit's
# generator puts the contact strips and the guard ring inside its cell box.
proc mos {column y size finger nf gate drain source} {
    lassign $size width
    set x [column_x $column]
    getcell [lindex $size 2] child 0 0 parent [grid $x]um [grid $y]um
    set pitch [expr {($width - 1.67) / $nf}]
    set diffusion [expr {$nf * $pitch + 0.29}]
    set edge [expr {$finger / 2.0}]

    foreach side {1 -1} {
        set inner [expr {$y + $side * ($edge + 0.16)}]
        set outer [expr {$y + $side * ($edge + 0.45)}]
        rect metal1 [expr {$x - $diffusion / 2.0}] [expr {min($inner, $outer)}] \
            [expr {$x + $diffusion / 2.0}] [expr {max($inner, $outer)}]
        set middle [expr {($inner + $outer) / 2.0}]
        rect via1 [expr {$x - 0.16}] [expr {$middle - 0.13}] [expr {$x + 0.16}] [expr {$middle + 0.13}]
        bar $column $middle $gate
    }

    set first [expr {$x - $diffusion / 2.0 + 0.145}]
    set drain_y [expr {$y + 0.24 * $finger}]
    set source_y [expr {$y - 0.24 * $finger}]
    for {set k 0} {$k <= $nf} {incr k} {
        via1 [expr {$first + $k * $pitch}] [expr {$k % 2 ? $drain_y : $source_y}]
    }
    bar $column $drain_y $drain
    bar $column $source_y $source

    via1 [expr {$x - $width / 2.0 + 0.265}] $y
    bar $column $y VSS
}

proc resistor {column y size length top bottom} {
    lassign $size width
    set x [column_x $column]
    getcell [lindex $size 2] child 0 0 parent [grid $x]um [grid $y]um
    set pad [expr {$width / 2.0 - 1.3}]
    foreach side {1 -1} net [list $top $bottom] {
        set middle [expr {$y + $side * ($length / 2.0 + 1.0)}]
        rect via1 [expr {$x - $pad}] [expr {$middle - 0.3}] [expr {$x + $pad}] [expr {$middle + 0.3}]
        bar $column [expr {$middle - 0.45}] $net
        bar $column [expr {$middle + 0.45}] $net
        rect metal2 [expr {$x - $pad}] [expr {$middle - 0.6}] [expr {$x + $pad}] [expr {$middle + 0.6}]
    }
    via1 [expr {$x - $width / 2.0 + 0.265}] $y
    bar $column $y VSS
}

# rows, bottom to top
array set row_device [list gm [list $gm_size $gm_finger $gm_half] \
    ma [list $master_size $master_finger $master_half] mb [list $master_size $master_finger $master_half] \
    t1 [list $switch_size $switch_finger $switch_half] t2 [list $switch_size $switch_finger $switch_half] \
    t3 [list $switch_size $switch_finger $switch_half] t4 [list $switch_size $switch_finger $switch_half] \
    ra [list $reset_size $reset_finger $reset_half] rb [list $reset_size $reset_finger $reset_half]]
set res_y [expr {[lindex $res_size 1] / 2.0}]
set row_y [expr {[lindex $res_size 1]}]
set rows {}
foreach role {gm ma mb ra rb t1 t2 t3 t4} {
    set height [lindex $row_device($role) 0 1]
    lappend rows $role [expr {$row_y + $device_gap + $height / 2.0}]
    set row_y [expr {$row_y + $device_gap + $height}]
}
set top $row_y

# devices and bars
set column 0
foreach quarter $columns {
    if {$quarter eq "dummy"} {
        set nets [lrepeat 29 VSS]
    } else {
        lassign $outputs($quarter) out1 out2 out3 out4
        set cs CS_$quarter
        set ta TA_$quarter
        set tb TB_$quarter
        set nets [list $source_port($quarter) VSS \
            $gate_port($quarter) $cs $source_port($quarter) \
            LO2_P $ta $cs  LO2_N $tb $cs  RST_A VDD $ta  RST_B VDD $tb \
            LOI_P $out1 $ta  LOI_N $out2 $ta  LOQ_P $out3 $tb  LOQ_N $out4 $tb]
    }
    resistor $column $res_y $res_size $res_l {*}[lrange $nets 0 1]
    set index 2
    foreach {role y} $rows {
        mos $column $y {*}$row_device($role) {*}[lrange $nets $index [expr {$index + 2}]]
        incr index 3
    }
    incr column
}

# metal3 slots; shields and outputs run the full height, and each inner net's
# slot spans only its bars and the buses of its kind, the same in every column
set bus_count [llength $buses]
# the buses stay under the lo rows, because a bus parallel to an lo line
# couples into it unequally from one quarter to the next
set lo_bottom [lindex [lsort -real [dict keys $lo_rows]] 0]
set bus_pitch [expr {($lo_bottom - 2.0) / ($bus_count - 1)}]
foreach generic {TA TB CS GATE SRC} {
    set levels $bar_levels($generic)
    set index 0
    foreach bus $buses {
        if {[string match ${generic}_* $bus]} {
            lappend levels [expr {1.0 + $index * $bus_pitch}]
        }
        incr index
    }
    set levels [lsort -real $levels]
    set span($generic) [list [expr {[lindex $levels 0] - 0.5}] [expr {[lindex $levels end] + 0.5}]]
}
set left [expr {[slot_x 0 0] - 0.6}]
set right [expr {[slot_x [expr {[llength $columns] - 1}] [expr {[llength $slots] - 1}]] + 0.6}]

set column 0
foreach quarter $columns {
    set slot 0
    foreach generic $slots {
        if {$generic eq "-" || ($quarter eq "dummy" && $generic ne "VSS")} {
            incr slot
            continue
        }
        set net $generic
        if {$generic in {TA TB CS}} {
            set net ${generic}_$quarter
        } elseif {$generic eq "GATE"} {
            set net $gate_port($quarter)
        } elseif {$generic eq "SRC"} {
            set net $source_port($quarter)
        }
        set x [slot_x $column $slot]
        lassign [expr {[info exists span($generic)] ? $span($generic) : [list 0 $top]}] low high
        rect metal3 [expr {$x - $slot_width / 2.0}] $low [expr {$x + $slot_width / 2.0}] $high
        set index 0
        foreach bus $buses {
            if {$bus eq $net} {
                square via3 $x [expr {1.0 + $index * $bus_pitch}] 0.34
            }
            incr index
        }
        incr slot
    }
    incr column
}

set labelled {}

# lo lines, each a row of gate bars joined across the quarters' columns
set first_x [expr {[slot_x 1 0] - 0.3}]
set last_x [expr {[slot_x [expr {[llength $columns] - 2}] [expr {[llength $slots] - 1}]] + 0.3}]
set half [expr {$bar_width / 2.0}]
foreach y [dict keys $lo_rows] {
    set net [dict get $lo_rows $y]
    rect metal2 $first_x [expr {$y - $half}] $last_x [expr {$y + $half}]
    if {$net ni $labelled} {
        box values [grid $first_x]um [grid [expr {$y - $half}]]um [grid [expr {$first_x + 1.0}]]um [grid [expr {$y + $half}]]um
        label $net c metal2
        lappend labelled $net
    }
}

# the gate contacts alternate between the two sides of a device, so the two
# lines of each lo net are strapped in every quarter's column on a free track
set free_slots [lsearch -all $slots -]
for {set column 1} {$column < [llength $columns] - 1} {incr column} {
    foreach net $lo_nets track [lrange $free_slots 0 [expr {[llength $lo_nets] - 1}]] {
        set levels [lsort -real [dict keys [dict filter $lo_rows value $net]]]
        set x [slot_x $column $track]
        rect metal3 [expr {$x - $slot_width / 2.0}] [expr {[lindex $levels 0] - 0.2}] \
            [expr {$x + $slot_width / 2.0}] [expr {[lindex $levels end] + 0.2}]
        foreach y $levels {
            square via2 $x $y 0.28
        }
    }
}

# metal4 buses, labelled with their schematic names
set index 0
foreach bus $buses {
    set y [expr {1.0 + $index * $bus_pitch}]
    set half [expr {$bus_width / 2.0}]
    rect metal4 $left [expr {$y - $half}] $right [expr {$y + $half}]
    if {$bus ni $labelled} {
        box values [grid $left]um [grid [expr {$y - $half}]]um [grid [expr {$left + 1.0}]]um [grid [expr {$y + $half}]]um
        label $bus c metal4
        lappend labelled $bus
    }
    incr index
}

# ports in schematic order
set order 1
foreach port {OUT_P OUT_N GATE_IP GATE_IN GATE_QP GATE_QN SRC_IP SRC_IN SRC_QP SRC_QN
        LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VDD VSS} {
    select clear
    findlabel $port
    port make $order
    incr order
}

select top cell
puts "odel_core box [lmap value [box values] {expr {$value * 0.005}}] um"
set errors 0
foreach {why places} [drc listall why] {
    incr errors [llength $places]
}
puts "odel_core magic drc errors $errors"
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
