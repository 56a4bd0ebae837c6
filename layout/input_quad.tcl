# input_quad: A B / B A quad of nfet_01v8_lvt 25/10 between row-end dummies

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# The kit's via procedures paint the cut and its metal pads around the box.
proc via {kind x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::${kind}_draw
}

# vertical via1 strap over a source or drain strip
proc strap {x y0 y1} {
    via via1 [expr {$x - 0.14}] $y0 [expr {$x + 0.14}] $y1
}

# via2, or via2 under via3, centred on a point
proc stack {x y {top via2}} {
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$top eq "via3"} {
        via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# device cells
set device [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 25 l 10}]
set dummy [dict merge $device {viagl 100 viagr 100 viagt 100 viagb 100}]
load input_quad_device
sky130::sky130_fd_pr__nfet_01v8_lvt_draw $device
load input_quad_dummy
sky130::sky130_fd_pr__nfet_01v8_lvt_draw $dummy

# placement: neighbouring devices share their guard-ring sides
load input_quad
box values 0 0 0 0
set pitch_x 11.43
set half [expr {[dict get $device w] / 2.0}]
set pitch_y [expr {2 * $half + 1.57}]
set columns [list [expr {-1.5 * $pitch_x}] [expr {-0.5 * $pitch_x}] [expr {0.5 * $pitch_x}] [expr {1.5 * $pitch_x}]]
set rows [list [expr {0.5 * $pitch_y}] [expr {-0.5 * $pitch_y}]]
set cells {input_quad_dummy input_quad_device input_quad_device input_quad_dummy}
set index 0
foreach y $rows {
    foreach x $columns cell $cells {
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify place$index
        flatten -doinplace place$index
        incr index
    }
}

# Source/drain strips run w/2 either side of a row's centre. The inner
# strips are sources (tail), the outer ones drains: A0 and B1 on the left,
# B0 and A1 on the right. Gate strips face the row boundary at y = +-0.51.
set top [lindex $rows 0]
set bottom [lindex $rows 1]
set drain 10.86
set source 0.57
set gate 0.51

# Dummies: the ring's metal1 is redrawn as a whole frame, because the
# generator leaves notches at its corners; strips and gates join the frame.
foreach y $rows {
    foreach x [list [lindex $columns 0] [lindex $columns 3]] {
        rect metal1 [expr {$x - 5.83}] [expr {$y - $half - 0.9}] [expr {$x - 5.03}] [expr {$y + $half + 0.9}]
        rect metal1 [expr {$x + 5.03}] [expr {$y - $half - 0.9}] [expr {$x + 5.83}] [expr {$y + $half + 0.9}]
        rect metal1 [expr {$x - 5.83}] [expr {$y + $half + 0.16}] [expr {$x + 5.83}] [expr {$y + $half + 0.9}]
        rect metal1 [expr {$x - 5.83}] [expr {$y - $half - 0.9}] [expr {$x + 5.83}] [expr {$y - $half - 0.16}]
    }
}

# tail: both source strips of both rows under one metal2 spine
foreach y $rows {
    strap -$source [expr {$y - $half + 0.1}] [expr {$y + $half - 0.1}]
    strap $source [expr {$y - $half + 0.1}] [expr {$y + $half - 0.1}]
}
rect metal2 -0.71 [expr {$bottom - $half + 0.05}] 0.71 [expr {$top + $half - 0.05}]

# drain straps; B0's stops short of the dp crossing
strap -$drain [expr {$top - $half + 0.1}] [expr {$top + $half - 0.1}]
strap -$drain [expr {$bottom - $half + 0.1}] [expr {$bottom + $half - 0.1}]
strap $drain [expr {$bottom - $half + 0.1}] [expr {$bottom + $half - 0.1}]
strap $drain 1.9 [expr {$top + $half - 0.1}]

# drain tracks, dp above the row boundary and dn below
rect metal3 [expr {-$drain - 0.19}] 1.05 [expr {$drain + 0.19}] 1.45
rect metal3 [expr {-$drain - 0.19}] -1.45 [expr {$drain + 0.19}] -1.05
stack -$drain 1.25
stack -$drain -1.25

# The diagonals must cross once. dp rises from A1 on metal2 while dn comes
# down from B0 over it on metal4, so only these 4 um differ between the nets.
rect metal2 [expr {$drain - 0.14}] [expr {$bottom + $half - 0.05}] [expr {$drain + 0.14}] 1.39
stack $drain 1.25
stack $drain 2.1 via3
rect metal3 [expr {$drain - 0.19}] 1.94 [expr {$drain + 0.19}] 2.6
rect metal4 [expr {$drain - 0.165}] -1.41 [expr {$drain + 0.165}] 2.26
via via3 [expr {$drain - 0.16}] -1.41 [expr {$drain + 0.16}] -1.09

# Gate tracks lie over the inner gate strips. Each net takes one stack down
# to its own strip and one metal2 riser across the boundary, at mirrored
# offsets, so both tracks are 11 um long and neither riser meets the other.
rect metal3 -8.19 [expr {$gate - 0.2}] 3.19 [expr {$gate + 0.2}]
rect metal3 -3.19 [expr {-$gate - 0.2}] 8.19 [expr {-$gate + 0.2}]
foreach {x y} [list -8 $gate -3 -$gate] {
    via via1 [expr {$x - 0.14}] [expr {$y - 0.13}] [expr {$x + 0.14}] [expr {$y + 0.13}]
    stack $x $y
}
foreach {x from to} [list 3 -$gate $gate 8 $gate -$gate] {
    via via1 [expr {$x - 0.14}] [expr {$from - 0.13}] [expr {$x + 0.14}] [expr {$from + 0.13}]
    rect metal2 [expr {$x - 0.14}] [expr {min($from, $to)}] [expr {$x + 0.14}] [expr {max($from, $to)}]
    stack $x $to
}

# port labels
pin va metal3 -5.5 $gate
pin vb metal3 5.5 -$gate
pin dp metal3 -5.5 1.25
pin dn metal3 5.5 -1.25
pin tail metal2 0 $top
pin vss metal1 [expr {[lindex $columns 0] - 5.43}] $top

gds write build/layout/input_quad.gds
quit -noprompt
