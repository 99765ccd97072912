# Column amplifier layout

# Sizes (um), as in the schematic
set m1_finger_w 5
set m1_l 1
set m1_fingers 4
set m2_finger_w 5
set m2_l 0.5
set m2_fingers 2
set m4_w 24
set m4_l 0.5
set m4_fingers 4
set m3_unit_w 4
set m3_unit_l 4
set m3_units 8

# Spacing (um)
set well_gap 1.0
set ring_gap 0.3
set tap_w 0.17
set port_margin 0.6
set strap_h 0.46

set grid 0.005

# Draw a rectangle of one layer, in um, snapped to the grid
proc rect {layer x1 y1 x2 y2} {
    global grid
    set coords {}
    foreach v [list $x1 $y1 $x2 $y2] {
        lappend coords [format %.3fum [expr {round($v / $grid) * $grid}]]
    }
    box values {*}$coords
    paint $layer
}

# Place a via1 with its metal1 and metal2 pads
proc via1 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Label a port on metal
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Bounding box of one layer inside a cell, in um
proc extent {cell layer} {
    global grid
    load $cell
    select top cell
    select clear
    select area $layer
    set box [select bbox]
    select clear
    return [lmap v $box {expr {$v * $grid}}]
}

# Generate one device with its guard ring and measure it
proc device {key type w l nf top bottom} {
    global dev grid
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf $nf guard 1 topc 1 botc 0 \
        viagl 100 viagr 100 viagt $top viagb $bottom]
    if {$type eq "nfet"} {
        set ring [extent $cell psubdiff]
    } else {
        set ring [extent $cell nsubdiff]
    }
    set gate [extent $cell $type]
    set pad [extent $cell pc]
    load $cell
    select top cell
    set bbox [lmap v [box values] {expr {$v * $grid}}]
    set pitch [expr {([lindex $gate 2] - [lindex $gate 0] - $l) / ($nf - 1)}]
    dict set dev $key [dict create cell $cell nf $nf l $l \
        half_h [lindex $bbox 3] \
        ring_x [expr {[lindex $ring 2] - 0.085}] \
        ring_y [expr {[lindex $ring 3] - 0.085}] \
        gate_lo [lindex $gate 1] gate_hi [lindex $gate 3] \
        col0 [expr {[lindex $gate 0] - ($pitch - $l) / 2.0}] pitch $pitch \
        pad_lo [expr {[lindex $pad 1] - 0.03}] pad_hi [expr {[lindex $pad 3] + 0.03}]]
}

proc get {key field} {
    global dev
    return [dict get $dev $key $field]
}

# Column and gate positions of a placed device
proc column_x {key i} {
    return [expr {[get $key x] + [get $key col0] + $i * [get $key pitch]}]
}
proc gate_x {key j} {
    return [expr {[column_x $key $j] - [get $key pitch] / 2.0}]
}
proc strap_y {key side} {
    set center [expr {[get $key y] + ([get $key gate_lo] + [get $key gate_hi]) / 2.0}]
    set quarter [expr {([get $key gate_hi] - [get $key gate_lo]) / 4.0}]
    if {$side eq "upper"} {
        return [expr {$center + $quarter}]
    }
    return [expr {$center - $quarter}]
}

# Horizontal metal2 strap over a device, with via1 on the listed columns
proc strap {key side columns {x_from {}} {x_to {}}} {
    global strap_h
    set y [strap_y $key $side]
    set xs [lmap i $columns {column_x $key $i}]
    if {$x_from eq {}} {set x_from [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]}
    if {$x_to eq {}} {set x_to [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]}
    rect m2 $x_from [expr {$y - $strap_h / 2}] $x_to [expr {$y + $strap_h / 2}]
    foreach x $xs {
        via1 $x $y
    }
    return $y
}

# Metal1 strap over the gate contacts of fingers first..last, via1 at x_via
proc gate_strap {key first last x_via} {
    set y0 [expr {[get $key y] + [get $key pad_lo]}]
    set y1 [expr {[get $key y] + [get $key pad_hi]}]
    set half [expr {[get $key l] / 2.0 - 0.02}]
    set x0 [expr {min([gate_x $key $first] - $half, $x_via - 0.145)}]
    set x1 [expr {[gate_x $key $last] + $half}]
    rect m1 $x0 $y0 $x1 $y1
    # Keep the via pad on the top edge of the strap, clear of the source and drain columns below it
    set y [expr {$y0 + 0.16}]
    via1 $x_via $y
    return $y
}

# Tie a dummy finger's gate to the outer column beside it
proc dummy_gate {key finger column} {
    set xc [column_x $key $column]
    set xg [gate_x $key $finger]
    set top [expr {[get $key y] + [get $key gate_hi]}]
    set y1 [expr {[get $key y] + [get $key pad_hi]}]
    rect m1 [expr {min($xc - 0.115, $xg)}] [expr {$top - 0.3}] [expr {max($xc + 0.115, $xg)}] $y1
}

# Guard-ring metal ties on the strap of a device
proc ring_ties {key y} {
    set x [get $key x]
    set rx [get $key ring_x]
    via1 [expr {$x - $rx}] $y
    via1 [expr {$x + $rx}] $y
}

# Generate the devices
# Keep the metal on the facing ring sides to 60 % of their length, because at full length
# the generator's contacts there collide with those of the left and right sides.
set dev [dict create]
device m3 pfet $m3_unit_w $m3_unit_l [expr {$m3_units + 2}] 0 60
device m4 pfet [expr {double($m4_w) / $m4_fingers}] $m4_l $m4_fingers 60 0
device m2 nfet $m2_finger_w $m2_l $m2_fingers 0 60
device m1 nfet $m1_finger_w $m1_l [expr {$m1_fingers + 2}] 60 0
puts "kavcol_amp: devices generated"

# Stack M3, M4, M2 and M1 on one axis, with the facing guard-ring sides close together
set ring_pitch [expr {$tap_w + $ring_gap}]
set y_m3 0.0
set y_m4 [expr {$y_m3 - [get m3 ring_y] - [get m4 ring_y] - $ring_pitch}]
set y_m2 [expr {$y_m4 - [get m4 half_h] - $well_gap - [get m2 half_h]}]
set y_m1 [expr {$y_m2 - [get m2 ring_y] - [get m1 ring_y] - $ring_pitch}]

cellname create kavcol_amp
load kavcol_amp
foreach {key y} [list m3 $y_m3 m4 $y_m4 m2 $y_m2 m1 $y_m1] {
    dict set dev $key x 0.0
    dict set dev $key y $y
    box values 0 0 0 0
    getcell [get $key cell] child 0 0 parent 0um [format %.3fum $y]
}

# Join the facing guard-ring sides in metal1, and M3's and M4's n-wells
proc ring_bridge {upper lower} {
    set rx [expr {min([get $upper ring_x], [get $lower ring_x]) + 0.115}]
    set y0 [expr {[get $lower y] + [get $lower ring_y]}]
    set y1 [expr {[get $upper y] - [get $upper ring_y]}]
    rect m1 -$rx [expr {$y0 - 0.115}] $rx [expr {$y1 + 0.115}]
    return [list $rx $y0 $y1]
}
lassign [ring_bridge m3 m4] rx y0 y1
rect nwell [expr {-$rx - 0.3}] [expr {$y0 - 0.3}] [expr {$rx + 0.3}] [expr {$y1 + 0.3}]
ring_bridge m2 m1

set x_left [expr {-[get m3 ring_x] - 0.085 - $port_margin}]
set x_right [expr {[get m3 ring_x] + 0.085 + $port_margin}]

# Split a device's columns into odd and even ones
proc odd_even_columns {device} {
    set odd {}
    set even {}
    for {set i 0} {$i <= [get $device nf]} {incr i} {
        if {$i % 2} {lappend odd $i} else {lappend even $i}
    }
    return [list $odd $even]
}

# Split the columns of a device with a dummy finger at each end: the outer columns and
# the odd ones go to the supply, the inner even ones to the signal
proc dummy_ended_columns {device} {
    lassign [odd_even_columns $device] odd even
    return [list [concat [lindex $even 0] $odd [lindex $even end]] [lrange $even 1 end-1]]
}

# M3 load array: sources to VDD, drains to LOAD, dummy fingers at both ends
set m3_nf [get m3 nf]
lassign [dummy_ended_columns m3] vdd_columns load_columns
set y_vdd [strap m3 upper $vdd_columns $x_left $x_right]
ring_ties m3 $y_vdd
set y_load3 [strap m3 lower $load_columns]
dummy_gate m3 1 0
dummy_gate m3 $m3_nf $m3_nf
set y_vbp [gate_strap m3 2 [expr {$m3_nf - 1}] [gate_x m3 2]]

# M4 load cascode: outer columns to LOAD, inner ones to OUT
set m4_nf [get m4 nf]
lassign [odd_even_columns m4] out_columns load_columns
set y_load4 [strap m4 upper $load_columns {} $x_right]
set y_out4 [strap m4 lower $out_columns]
set y_vbpc [gate_strap m4 1 $m4_nf [column_x m4 0]]

# M2 input cascode: inner columns to OUT, outer ones to X
set m2_nf [get m2 nf]
lassign [odd_even_columns m2] out_columns x_columns
set y_out2 [strap m2 upper $out_columns {} $x_right]
set y_x2 [strap m2 lower $x_columns]
set y_vbnc [gate_strap m2 1 $m2_nf [column_x m2 0]]

# M1 input device: drains to X, sources and dummy fingers to VSS
set m1_nf [get m1 nf]
lassign [dummy_ended_columns m1] vss_columns x_columns
set y_x1 [strap m1 upper $x_columns]
set y_vss [strap m1 lower $vss_columns $x_left $x_right]
ring_ties m1 $y_vss
dummy_gate m1 1 0
dummy_gate m1 $m1_nf $m1_nf
set y_g [gate_strap m1 2 [expr {$m1_nf - 1}] [gate_x m1 2]]

# Links between the stacked devices, on the common axis
proc link {y_top y_bottom} {
    global strap_h
    rect m2 -0.2 [expr {$y_bottom - $strap_h / 2}] 0.2 [expr {$y_top + $strap_h / 2}]
}
link $y_load3 $y_load4
link $y_out4 $y_out2
link $y_x2 $y_x1
puts "kavcol_amp: devices wired"

# Bias and input lines out to the left edge
proc lead_left {x_left x_via y} {
    global strap_h
    rect m2 $x_left [expr {$y - $strap_h / 2}] [expr {$x_via + 0.16}] [expr {$y + $strap_h / 2}]
}
lead_left $x_left [gate_x m3 2] $y_vbp
lead_left $x_left [column_x m4 0] $y_vbpc
lead_left $x_left [column_x m2 0] $y_vbnc
lead_left $x_left [gate_x m1 2] $y_g

# Ports, in the schematic's order
set h [expr {$strap_h / 2}]
set x_pin_left [expr {$x_left + 0.5}]
set x_pin_right [expr {$x_right - 0.5}]
pin VDD 1 m2 $x_left [expr {$y_vdd - $h}] $x_pin_left [expr {$y_vdd + $h}]
pin VSS 2 m2 $x_left [expr {$y_vss - $h}] $x_pin_left [expr {$y_vss + $h}]
pin G 3 m2 $x_left [expr {$y_g - $h}] $x_pin_left [expr {$y_g + $h}]
pin OUT 4 m2 $x_pin_right [expr {$y_out2 - $h}] $x_right [expr {$y_out2 + $h}]
pin LOAD 5 m2 $x_pin_right [expr {$y_load4 - $h}] $x_right [expr {$y_load4 + $h}]
pin VBP 6 m2 $x_left [expr {$y_vbp - $h}] $x_pin_left [expr {$y_vbp + $h}]
pin VBPC 7 m2 $x_left [expr {$y_vbpc - $h}] $x_pin_left [expr {$y_vbpc + $h}]
pin VBNC 8 m2 $x_left [expr {$y_vbnc - $h}] $x_pin_left [expr {$y_vbnc + $h}]

# Check and write
select top cell
drc catchup
drc check
drc catchup
set errors [drc list count total]
puts "kavcol_amp: Magic DRC errors $errors"
puts "kavcol_amp: bounding box [lmap v [box values] {format %.3f [expr {$v * $grid}]}] um"
gds write kavcol_amp.gds
quit -noprompt
