# pnp_array: 5x5 pnp_05v5 W3p40L3p40, 1x unit at the centre, 8x around it, dummy ring

load pnp_array

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Unit pitch is the generator's own step, at which the collector rings abut and the
# base wells sit at minimum spacing. Row 0 is drawn at the top, as in the schematic.
set pitch 6.44
set size 6.70
set half 3.35
set span [expr {4 * $pitch + $size}]
proc origin_x {column} { return [expr {$column * $::pitch}] }
proc origin_y {row} { return [expr {(4 - $row) * $::pitch}] }

proc role {row column} {
    if {$row == 0 || $row == 4 || $column == 0 || $column == 4} { return dummy }
    if {$row == 2 && $column == 2} { return e1 }
    return e8
}

# units
set unit [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults]
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set x [origin_x $column]
        set y [origin_y $row]
        box values ${x}um ${y}um ${x}um ${y}um
        sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_draw $unit
        set prefix [expr {[role $row $column] eq "dummy" ? "XD" : "XQ"}]
        identify $prefix$row$column
    }
}

# base to collector ring, and emitter to base in the dummies
# Offsets are from the unit's edge: collector ring inner edge 0.625, base ring
# 0.945 to 1.305, emitter contact from 1.615.
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set x [origin_x $column]
        set y [origin_y $row]
        set reach [expr {[role $row $column] eq "dummy" ? 1.715 : 1.045}]
        set near 0.525
        set far [expr {$size - $near}]
        set low [expr {$half - 0.2}]
        set high [expr {$half + 0.2}]
        rect locali [expr {$x + $near}] [expr {$y + $low}] [expr {$x + $reach}] [expr {$y + $high}]
        rect locali [expr {$x + $size - $reach}] [expr {$y + $low}] [expr {$x + $far}] [expr {$y + $high}]
        rect locali [expr {$x + $low}] [expr {$y + $near}] [expr {$x + $high}] [expr {$y + $reach}]
        rect locali [expr {$x + $low}] [expr {$y + $size - $reach}] [expr {$x + $high}] [expr {$y + $far}]
    }
}

# vss ring on the outer collector ring
# A square frame of one layer, from offset near to offset far inside the array's edge.
proc frame {layer near far} {
    set low $near
    set high [expr {$::span - $near}]
    set inner_low $far
    set inner_high [expr {$::span - $far}]
    rect $layer $low $low $inner_low $high
    rect $layer $inner_high $low $high $high
    rect $layer $low $low $high $inner_low
    rect $layer $low $inner_high $high $high
}
set inner 0.625
set outer 0.13
frame metal1 $outer $inner
frame mcon 0.295 0.465

# emitter straps
# Straps are 0.8 um wide and run in the channels between emitter plates (plate 1.825 to 4.875).
set width 0.8
proc centre_x {column} { return [expr {[origin_x $column] + $::half}] }
proc centre_y {row} { return [expr {[origin_y $row] + $::half}] }

proc across {row column} {
    set y [centre_y $row]
    rect metal1 [expr {[origin_x $column] + 4.8}] [expr {$y - $::width / 2}] \
        [expr {[origin_x [expr {$column + 1}]] + 1.9}] [expr {$y + $::width / 2}]
}
proc down {row column} {
    set x [centre_x $column]
    rect metal1 [expr {$x - $::width / 2}] [expr {[origin_y [expr {$row + 1}]] + 4.8}] \
        [expr {$x + $::width / 2}] [expr {[origin_y $row] + 1.9}]
}

# e8 chain around the centre, open at the bottom left where e1 leaves
across 1 1
across 1 2
across 3 2
down 1 1
down 2 1
down 1 3
down 2 3

# e1 and e8 leads, one pitch apart
# Each leaves its emitter on the left into the channel and runs down to the bottom edge.
# It changes to metal2 just above the vss ring to pass over it.
proc lead {column} {
    set channel [expr {[origin_x $column] + 0.13}]
    set y [centre_y 2]
    set left [expr {$channel - $::width / 2}]
    set right [expr {$channel + $::width / 2}]
    rect metal1 $left [expr {$y - $::width / 2}] [expr {[origin_x $column] + 1.9}] [expr {$y + $::width / 2}]
    rect metal1 $left 0.9 $right [expr {$y + $::width / 2}]
    rect m2c $left 0.9 $right 1.7
    rect metal2 $left 0 $right 1.7
}
lead 2
lead 3

# port labels
foreach {net column} {e1 2 e8 3} {
    set channel [expr {[origin_x $column] + 0.13}]
    box values [expr {$channel - $width / 2}]um 0um [expr {$channel + $width / 2}]um ${width}um
    label $net s metal2
}
box values ${outer}um 15um ${inner}um 17um
label vss w metal1
foreach {index net} {1 e1 2 e8 3 vss} {
    select clear
    findlabel $net
    port make $index
}

gds write build/layout/pnp_array.gds
quit -noprompt
