# kavcol_dac layout

# Coordinates are in um and are converted to Magic's internal 5 nm grid.
snap internal
proc grid {value} { return [expr {int(round($value * 200))}] }

proc paint_box {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc place {cell x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
}

# via1 and via2 with their metal pads, centred on x y
proc via1 {x y} {
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    paint_box metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via2 with a metal2 pad no taller than the cut, for tracks at a tight pitch
proc via2_flat {x y} {
    paint_box metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# horizontal and vertical wires of width 0.3 (0.4 on metal3)
proc hwire {layer x1 x2 y} {
    set half [expr {$layer eq "metal3" ? 0.2 : 0.15}]
    paint_box $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2} {
    set half [expr {$layer eq "metal3" ? 0.2 : 0.15}]
    paint_box $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# tap strip with contacts and metal1 over it
proc tap {kind x1 y1 x2 y2} {
    paint_box ${kind}subdiff $x1 $y1 $x2 $y2
    paint_box locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    paint_box ${kind}subdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    paint_box viali [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    paint_box metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Draw one cell for each device size with the kit's generators
proc device_cell {name kind parameters} {
    cellname create $name
    load $name
    box 0 0 0 0
    set values [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} $parameters { dict set values $key $value }
    sky130::sky130_fd_pr__${kind}_draw $values
}
device_cell dac_unit pfet_01v8 {w 2.5 l 12 guard 0 topc 1 botc 0}
device_cell dac_switch pfet_01v8 {w 1 l 0.15 guard 0 topc 1 botc 0}
device_cell dac_inverter_p pfet_01v8 {w 0.84 l 0.15 guard 0 topc 1 botc 0}
device_cell dac_inverter_n nfet_01v8 {w 0.42 l 0.15 guard 0 topc 1 botc 0}

cellname create kavcol_dac
load kavcol_dac

# Unit array, 5 x 26 half units inside a ring of dummies
set pitch_x 14.0
set pitch_y 4.2
set columns 7
set rows 28
set left -9.0
set right [expr {($columns - 1) * $pitch_x + 8.0}]
set top [expr {($rows - 1) * $pitch_y}]

# Unit terminals as the generator draws them, about the unit's centre
set strip 6.145
set strip_half 0.115
set diffusion_bottom -1.43
set diffusion_top 1.07
set gate_top 1.505
set gate_end 5.98
set gate_y 1.39
set rail_bottom -2.35
set rail_top -1.95

# Assign the units to groups by common centroid. The 130 places form 65 pairs that
# are point-symmetric about the array's centre. Two pairs at the ends of the middle
# rows hold the half unit and three dummies, so that no dummy splits a gate line,
# and each other pair goes to the group picked by its bit-reversed index, which
# spreads every group over the whole array.
proc bit_reverse {value} {
    set result 0
    for {set bit 0} {$bit < 6} {incr bit} {
        set result [expr {($result << 1) | (($value >> $bit) & 1)}]
    }
    return $result
}
for {set index 0} {$index < 130} {incr index} {
    set row [expr {$index / 5 + 1}]
    set column [expr {$index % 5 + 1}]
    set pair [expr {$index < 65 ? $index : 129 - $index}]
    if {$pair == 60 || $pair == 64} {
        if {$index == 64} { set group($row,$column) NH }
        continue
    }
    set order [bit_reverse [expr {$pair < 60 ? $pair : $pair - 1}]]
    if {$order < 32} {
        set group($row,$column) N5
    } elseif {$order < 48} {
        set group($row,$column) N4
    } elseif {$order < 56} {
        set group($row,$column) N3
    } elseif {$order < 60} {
        set group($row,$column) N2
    } elseif {$order < 62} {
        set group($row,$column) N1
    } elseif {$order == 62} {
        set group($row,$column) N0
    }
}

# Track order over every active row, bottom to top, each on a drain contact's height
set track_nets {N5 N4 N3 N2 N1 N0 NH}
proc track_y {row_y net} {
    global track_nets
    return [expr {$row_y - 1.49 + 0.41 * [lsearch $track_nets $net]}]
}
proc track {x1 x2 y} {
    paint_box metal2 [expr {min($x1, $x2)}] [expr {$y - 0.1}] [expr {max($x1, $x2)}] [expr {$y + 0.1}]
}

# Place the units and wire each one the same way
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        place dac_unit $x $y
        set active [info exists group($row,$column)]
        set net [expr {$active ? $group($row,$column) : ""}]
        set source [expr {$x - $strip}]
        set drain [expr {$x + $strip}]

        # source down to the VDD rail
        paint_box metal1 [expr {$source - $strip_half}] [expr {$y + $rail_bottom}] \
            [expr {$source + $strip_half}] [expr {$y + $diffusion_bottom}]

        # Cover the channel with a VDD plate from the source strip. It keeps the
        # group tracks above off the gate, which is VBD.
        paint_box metal1 [expr {$source + $strip_half}] [expr {$y + $diffusion_bottom}] \
            [expr {$x + 5.75}] [expr {$y + $diffusion_top}]

        if {$active} {
            # drain to its group's track
            via1 $drain [track_y $y $net]
        } else {
            # dummy: gate and drain tied to VDD as well, so LVS drops it
            paint_box metal1 [expr {$source - $strip_half}] [expr {$y + $diffusion_top - 0.02}] \
                [expr {$x - $gate_end + 0.08}] [expr {$y + $gate_top}]
            paint_box metal1 [expr {$drain - $strip_half}] [expr {$y + $rail_bottom}] \
                [expr {$drain + $strip_half}] [expr {$y + $diffusion_bottom}]
        }
    }

    # VDD rail under the row, over a well tap that keeps every unit within
    # the latch-up distance of one (the tap ring serves the bottom row)
    if {$row > 0} {
        tap n [expr {$left + 0.1}] [expr {$y - 2.5}] [expr {$right - 0.1}] [expr {$y - 1.8}]
    }
    paint_box metal1 $left [expr {$y + $rail_bottom}] $right [expr {$y + $rail_top}]
}

# Gate line and tracks of the active rows, each track ending on its trunk
set trunk_x [dict create NH 96.0 N0 97.0 N1 98.0 N2 99.0 N3 100.0 N4 101.0 N5 102.0]
set vbd_x 7.0
for {set row 1} {$row < $rows - 1} {incr row} {
    set y [expr {$row * $pitch_y}]
    set first [expr {[info exists group($row,1)] ? 1 : 2}]
    set last [expr {[info exists group($row,5)] ? 5 : 4}]
    set gate_start [expr {$first * $pitch_x - $gate_end}]
    paint_box metal1 $gate_start [expr {$y + $gate_y - 0.115}] \
        [expr {$last * $pitch_x + $gate_end}] [expr {$y + $gate_y + 0.115}]
    set track_start [expr {$first * $pitch_x + $strip - 0.3}]
    foreach net $track_nets {
        set end [dict get $trunk_x $net]
        track $track_start $end [track_y $y $net]
        via2_flat $end [track_y $y $net]
    }

    # VBD leaves the row at its left end, away from the group tracks
    set vbd_via [expr {$gate_start + 0.28}]
    via1 $vbd_via [expr {$y + $gate_y}]
    hwire metal2 $vbd_x $vbd_via [expr {$y + $gate_y}]
}
set vbd_bottom [expr {$pitch_y + $gate_y - 0.15}]
set vbd_top [expr {($rows - 2) * $pitch_y + $gate_y + 0.15}]
vwire metal2 $vbd_x $vbd_bottom $vbd_top

# N-well and its VDD tap ring
paint_box nwell [expr {$left - 1.0}] -3.8 [expr {$right + 1.2}] [expr {$top + 3.8}]
tap n [expr {$left + 0.1}] -3.2 [expr {$left + 0.9}] [expr {$top + 3.15}]
tap n [expr {$right - 0.9}] -3.2 [expr {$right - 0.1}] [expr {$top + 3.15}]
tap n [expr {$left + 0.1}] -3.2 [expr {$right - 0.1}] -1.8
tap n [expr {$left + 0.1}] [expr {$top + 1.95}] [expr {$right - 0.1}] [expr {$top + 3.15}]
paint_box metal1 $left -3.3 [expr {$left + 1.0}] [expr {$top + 3.25}]
paint_box metal1 [expr {$right - 1.0}] -3.3 $right [expr {$top + 3.25}]
paint_box metal1 $left -3.3 $right $rail_top
paint_box metal1 $left [expr {$top + 1.95}] $right [expr {$top + 3.25}]

# Switch strip, one slice for each input, every third row. A slice's group net
# leaves it at the height of a gap between two array rows, so it passes between
# the array's tracks on its way to its trunk.
set strip_x 106.0
set inputs {D0 D1 D2 D3 D4 D5 HALF}
set drains {N0 N1 N2 N3 N4 N5 NH}
set load_x [expr {$strip_x + 11.0}]
set vss_x [expr {$strip_x + 11.8}]
set vdd_x [expr {$strip_x + 12.6}]
set port_x [expr {$strip_x + 13.6}]
for {set bit 0} {$bit < 7} {incr bit} {
    set y [expr {(3 * $bit + 1) * $pitch_y + 3.24}]
    set level_n [expr {$y - 1.4}]
    set level_load [expr {$y - 2.1}]
    set level_vss [expr {$y - 2.8}]
    set level_vdd [expr {$y - 3.5}]
    set level_low [expr {$y - 4.2}]
    set level_input [expr {$y + 1.5}]
    set level_high [expr {$y + 2.2}]
    set switch_load [expr {$strip_x + 1.0}]
    set switch_vss [expr {$strip_x + 3.0}]
    set jumper [expr {$strip_x + 4.0}]
    set inverter_p [expr {$strip_x + 5.0}]
    set inverter_n [expr {$strip_x + 8.0}]
    set net [lindex $drains $bit]

    place dac_switch $switch_load $y
    place dac_switch $switch_vss $y
    place dac_inverter_p $inverter_p $y
    place dac_inverter_n $inverter_n $y

    # sources and drains down to their levels, from the strip ends as generated
    foreach {x bottom level} [list \
            [expr {$switch_load - 0.22}] -0.68 $level_n \
            [expr {$switch_load + 0.22}] -0.68 $level_load \
            [expr {$switch_vss - 0.22}] -0.68 $level_n \
            [expr {$switch_vss + 0.22}] -0.68 $level_vss \
            [expr {$inverter_p - 0.22}] -0.60 $level_vdd \
            [expr {$inverter_p + 0.22}] -0.60 $level_low \
            [expr {$inverter_n - 0.22}] -0.365 $level_vss \
            [expr {$inverter_n + 0.22}] -0.365 $level_low] {
        paint_box metal1 [expr {$x - 0.115}] $level [expr {$x + 0.115}] [expr {$y + $bottom}]
        via1 $x $level
    }

    # gates up to theirs
    foreach {x top level} [list \
            $switch_load 0.755 $level_high \
            $switch_vss 0.755 $level_input \
            $inverter_p 0.675 $level_input \
            $inverter_n 0.445 $level_input] {
        paint_box metal1 [expr {$x - 0.145}] [expr {$y + $top}] [expr {$x + 0.145}] $level
        via1 $x $level
    }

    # complementary input from the inverter's drains up to the load switch's gate
    vwire metal1 $jumper $level_low $level_high
    via1 $jumper $level_low
    via1 $jumper $level_high

    # taps: n-well to VDD, substrate to VSS
    tap n [expr {$strip_x + 6.0}] [expr {$y - 0.7}] [expr {$strip_x + 6.6}] [expr {$y + 0.7}]
    vwire metal1 [expr {$strip_x + 6.3}] $level_vdd [expr {$y - 0.6}]
    via1 [expr {$strip_x + 6.3}] $level_vdd
    tap p [expr {$strip_x + 9.0}] [expr {$y - 0.7}] [expr {$strip_x + 9.6}] [expr {$y + 0.7}]
    vwire metal1 [expr {$strip_x + 9.3}] $level_vss [expr {$y - 0.6}]
    via1 [expr {$strip_x + 9.3}] $level_vss

    # horizontal levels
    hwire metal2 [dict get $trunk_x $net] $switch_vss $level_n
    via2 [dict get $trunk_x $net] $level_n
    hwire metal2 [expr {$switch_load + 0.22}] $load_x $level_load
    via2 $load_x $level_load
    hwire metal2 [expr {$switch_vss + 0.22}] $vss_x $level_vss
    via2 $vss_x $level_vss
    hwire metal2 [expr {$inverter_p - 0.22}] $vdd_x $level_vdd
    via2 $vdd_x $level_vdd
    hwire metal2 $jumper [expr {$inverter_n + 0.22}] $level_low
    hwire metal2 $switch_vss $port_x $level_input
    hwire metal2 $switch_load $jumper $level_high

    # input port at the strip's edge
    box [grid [expr {$port_x - 0.3}]] [grid [expr {$level_input - 0.15}]] [grid $port_x] [grid [expr {$level_input + 0.15}]]
    label [lindex $inputs $bit] center metal2
}
set first_slice [expr {$pitch_y + 3.24}]
set last_slice [expr {19 * $pitch_y + 3.24}]
paint_box nwell [expr {$strip_x + 0.2}] [expr {$first_slice - 4.6}] [expr {$strip_x + 6.9}] [expr {$last_slice + 3.0}]

# Group trunks on metal3
set bottom_trunk [expr {[track_y $pitch_y N5] - 0.2}]
set top_trunk [expr {[track_y [expr {($rows - 2) * $pitch_y}] NH] + 0.2}]
dict for {net x} $trunk_x {
    vwire metal3 $x $bottom_trunk $top_trunk
}
set strip_bottom [expr {$first_slice - 3.8}]
set strip_top [expr {$last_slice - 1.8}]
vwire metal3 $load_x $strip_bottom $strip_top
vwire metal3 $vss_x $strip_bottom $strip_top
vwire metal3 $vdd_x -2.8 $strip_top

# VDD from the array's tap ring to the strip's trunk
paint_box metal1 $right -3.3 [expr {$vdd_x + 0.3}] -2.3
via1 $vdd_x -2.8
via2 $vdd_x -2.8

# Ports on metal3
foreach {name x y} [list LOAD $load_x $strip_top VSS $vss_x $strip_top VDD $vdd_x $strip_top] {
    box [grid [expr {$x - 0.2}]] [grid [expr {$y - 0.4}]] [grid [expr {$x + 0.2}]] [grid $y]
    label $name center metal3
}
box [grid [expr {$vbd_x - 0.15}]] [grid [expr {$vbd_top - 0.4}]] [grid [expr {$vbd_x + 0.15}]] [grid $vbd_top]
label VBD center metal2

# Check and write
select top cell
drc catchup
set size [lmap value [box values] {expr {$value / 200.0}}]
puts "kavcol_dac: bounding box $size um, Magic DRC errors [drc list count total]"
gds write kavcol_dac.gds
quit -noprompt
