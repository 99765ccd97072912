# Gain capacitor array

# MIM unit side in um, 0.5 pF
set unit 15.66

set pitch [expr {$unit + 4.34}]
set half [expr {$unit / 2.0}]

# Distances from a unit's centre, in its own frame with the bottom-plate contact to the east
# The kit's generator puts the inner edge of that contact's metal4 1.155 um beyond the capacitor.
set strip [expr {$half + 1.155}]
set pix_ring [list [expr {$half + 2.17}] [expr {$half + 3.97}]]
set vss_ring [list [expr {$half + 4.47}] [expr {$half + 6.27}]]

units microns
snap internal

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint a rectangle given in a unit's frame, turned clockwise by angle about the unit's centre
proc paint_local {layer cx cy angle x1 y1 x2 y2} {
    set c [expr {round(cos($angle * acos(-1) / 180.0))}]
    set s [expr {round(sin($angle * acos(-1) / 180.0))}]
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$cx + $c * $x + $s * $y}]
        lappend ys [expr {$cy - $s * $x + $c * $y}]
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    box values [grid [lindex $xs 0]] [grid [lindex $ys 0]] [grid [lindex $xs 1]] [grid [lindex $ys 1]]
    paint $layer
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Draw one MIM unit with its capacitor centred on the cell origin
proc draw_unit {cell side} {
    load $cell
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $side l $side]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    save $cell
}

puts "kavcol_caps: drawing the $unit um unit"
draw_unit kavcol_caps_unit $unit

load kavcol_caps

# Place the 3 x 3 array
# Every outer unit has its bottom-plate contact on the array's rim, turned so that the array
# is the same under a quarter turn. Cf alone breaks that symmetry, with its contact to the east.
set units {
    CF  0  0   0  kavcol_caps_unit
    CIN 0  1 270  kavcol_caps_unit
    CIN 1  0   0  kavcol_caps_unit
    CIN 0 -1  90  kavcol_caps_unit
    CIN -1 0 180  kavcol_caps_unit
    CD  1  1 270  kavcol_caps_unit
    CD  1 -1   0  kavcol_caps_unit
    CD -1 -1  90  kavcol_caps_unit
    CD -1  1 180  kavcol_caps_unit
}
puts "kavcol_caps: placing the array at $pitch um pitch"
foreach {role column row angle cell} $units {
    set cx [expr {$column * $pitch}]
    set cy [expr {$row * $pitch}]
    box values 0 0 0 0
    getcell $cell $angle child 0 0 parent $cx $cy
    select clear
}

# Join the top plates of Cf and Cin on metal5
puts "kavcol_caps: routing"
# The cross reaches each Cin unit's centre and stops, so every Cin sees the same G wiring.
paint_box metal5 [expr {-$pitch - 2}] -1 [expr {$pitch + 2}] 1
paint_box metal5 -1 [expr {-$pitch - 2}] 1 [expr {$pitch + 2}]
foreach {role column row angle cell} $units {
    if {$role eq "CD"} continue
    set cx [expr {$column * $pitch}]
    set cy [expr {$row * $pitch}]
    paint_box metal5 [expr {$cx - 2}] [expr {$cy - 2}] [expr {$cx + 2}] [expr {$cy + 2}]
    paint_box via4 [expr {$cx - 1.6}] [expr {$cy - 1.6}] [expr {$cx + 1.6}] [expr {$cy + 1.6}]
}

# Bring Cin bottom plates to the PIX ring and the dummies to the VSS ring
foreach {role column row angle cell} $units {
    set cx [expr {$column * $pitch}]
    set cy [expr {$row * $pitch}]
    if {$role eq "CIN"} {
        paint_local metal4 $cx $cy $angle $strip -3 [lindex $pix_ring 1] 3
        paint_local via4 $cx $cy $angle [expr {[lindex $pix_ring 0] + 0.2}] -2.5 \
            [expr {[lindex $pix_ring 1] - 0.2}] 2.5
    } elseif {$role eq "CD"} {
        paint_local metal4 $cx $cy $angle [expr {$half - 0.3}] -4 [expr {$strip + 0.2}] 4
        paint_local metal4 $cx $cy $angle $strip -3 [lindex $vss_ring 1] 3
    }
}

# Draw the rings
foreach {layer ring} [list metal5 $pix_ring metal4 $vss_ring] {
    set inner [expr {$pitch + [lindex $ring 0]}]
    set outer [expr {$pitch + [lindex $ring 1]}]
    paint_box $layer [expr {-$outer}] [expr {-$outer}] $outer [expr {-$inner}]
    paint_box $layer [expr {-$outer}] $inner $outer $outer
    paint_box $layer [expr {-$outer}] [expr {-$outer}] [expr {-$inner}] $outer
    paint_box $layer $inner [expr {-$outer}] $outer $outer
}

# Take OUT from the Cf contact down between the units on metal2
set out_x [expr {$strip + 1.2}]
set out_end [expr {-$pitch - [lindex $vss_ring 1] - 2}]
paint_box metal2 [expr {$strip - 0.4}] -1 [expr {$out_x + 0.25}] 1
paint_box via2 [expr {$strip - 0.7}] -0.8 [expr {$strip - 0.1}] 0.8
paint_box metal2 [expr {$out_x - 0.25}] $out_end [expr {$out_x + 0.25}] 1

# Label the ports
set pix_y [expr {$pitch + ([lindex $pix_ring 0] + [lindex $pix_ring 1]) / 2.0}]
set vss_y [expr {$pitch + ([lindex $vss_ring 0] + [lindex $vss_ring 1]) / 2.0}]
set ports [list \
    PIX metal5 [expr {-$pitch / 2.0}] $pix_y \
    G metal5 [expr {$pitch / 2.0}] 0 \
    OUT metal2 $out_x [expr {$out_end + 0.5}] \
    VSS metal4 0 $vss_y]
set index 1
foreach {name layer x y} $ports {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make $index
    incr index
}

select top cell
puts "kavcol_caps: [box values] um"
save kavcol_caps
gds write kavcol_caps.gds
quit -noprompt
