# res_array: one row of res_high_po units in the order and with the nets of cells/gen_res_array.py

# row, unit size and nets, read from the generator so the drawing cannot drift from the netlist
set query {
import sys
sys.path.insert(0, "cells")
import gen_res_array as gen
print(gen.UNIT_W, gen.UNIT_L)
for name, (left, right) in zip(gen.ROW, gen.chains(gen.ROW)):
    print(name, left, right)
}
set lines [split [string trim [exec python3 -c $query]] "\n"]
lassign [lindex $lines 0] unit_w unit_l
set units [lrange $lines 1 end]
set count [llength $units]

# geometry, in um, about the row's centre
set pitch [expr {$unit_w + 0.48}]   ;# the generator's res_spacing
set half [expr {$unit_l / 2.0}]
set head [expr {$half + 1.0}]       ;# inside the end contact's metal1
set track_y [expr {$half + 4.0}]
set track_pitch 0.8
set tracks {A B C}
set tip_y [expr {$track_y + [llength $tracks] * $track_pitch}]
set wire 0.32
set ring_x [expr {$unit_w / 2 + 0.48 + 0.085}]   ;# ring side's centre, from the end unit's centre

proc unit_x {position} {
    global count pitch
    return [expr {($position - ($count - 1) / 2.0) * $pitch}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc pin {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}

load res_array
box values 0 0 0 0

# units
# One call draws the whole row at one pitch inside one guard ring. The vias on the ring's
# left and right sides give the dummies and the vss pin metal1 to land on.
set generator sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $unit_w]]
set params [dict merge [${generator}_defaults] \
    [dict create w $unit_w l $unit_l nx $count viagl 100 viagr 100]]
${generator}_draw $params

# ends of each net
# Each unit takes its first net at the end where that net already is (the bottom for a new
# string) and its second net at the other end, so every string snakes along the row.
set side_of [dict create]
set ends [dict create]
set position 0
foreach unit $units {
    lassign $unit name left right
    if {$name ne "D"} {
        set side -1
        if {[dict exists $side_of $left]} {
            set side [dict get $side_of $left]
        }
        foreach {net net_side} [list $left $side $right [expr {-$side}]] {
            if {[dict exists $side_of $net] && [dict get $side_of $net] != $net_side} {
                error "net $net would need both ends of the row"
            }
            dict set side_of $net $net_side
            dict lappend ends $net $position
        }
    }
    incr position
}

# straps
# A net joining two or more units runs on the metal2 track of its leftmost unit's string.
# Stubs are metal1 and cross the guard ring's li, never the resistor bodies.
set used [dict create]
set pins [dict create]
dict for {net positions} $ends {
    set side [dict get $side_of $net]
    set first [tcl::mathfunc::min {*}$positions]
    set last [tcl::mathfunc::max {*}$positions]
    if {[llength $positions] == 1} {
        set x [unit_x $first]
        rect metal1 [expr {$x - $wire / 2}] [expr {$side * $head}] \
            [expr {$x + $wire / 2}] [expr {$side * $tip_y}]
        dict set pins $net [list metal1 $x [expr {$side * ($tip_y - $wire / 2)}]]
        continue
    }

    set track [lsearch $tracks [lindex [lindex $units $first] 0]]
    set key "$side $track"
    if {[dict exists $used $key]} {
        foreach span [dict get $used $key] {
            lassign $span from to
            if {$first <= $to && $last >= $from} {
                error "straps of $net and another net overlap on track $key"
            }
        }
    }
    dict lappend used $key [list $first $last]

    set y [expr {$side * ($track_y + $track * $track_pitch)}]
    foreach position $positions {
        set x [unit_x $position]
        rect metal1 [expr {$x - $wire / 2}] [expr {$side * $head}] \
            [expr {$x + $wire / 2}] [expr {$y + $side * $wire / 2}]
        rect via1 [expr {$x - $wire / 2}] [expr {$y - $wire / 2}] \
            [expr {$x + $wire / 2}] [expr {$y + $wire / 2}]
    }
    rect metal2 [expr {[unit_x $first] - $wire / 2}] [expr {$y - $wire / 2}] \
        [expr {[unit_x $last] + $wire / 2}] [expr {$y + $wire / 2}]
    dict set pins $net [list metal2 [expr {([unit_x $first] + [unit_x $last]) / 2}] $y]
}

# dummies, both ends to the ring's side metal1
set position 0
foreach unit $units {
    if {[lindex $unit 0] eq "D"} {
        if {$position != 0 && $position != $count - 1} {
            error "dummy at $position is not at an end of the row"
        }
        set x [unit_x $position]
        set outward [expr {$position == 0 ? -1 : 1}]
        foreach side {-1 1} {
            rect metal1 $x [expr {$side * ($half + 0.2)}] \
                [expr {$x + $outward * ($ring_x + 0.05)}] [expr {$side * ($half + 1.9)}]
        }
    }
    incr position
}

# pins
foreach net {vref va b_top b_bot vc vtap} {
    pin $net {*}[dict get $pins $net]
}
pin vss metal1 [expr {[unit_x 0] - $ring_x}] 0

gds write build/layout/res_array.gds
quit -noprompt
