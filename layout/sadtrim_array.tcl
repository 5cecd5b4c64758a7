# sadtrim current-cell array: placed and wired in Magic, devices from the kit's generator
# Runs in build/layout, next to placement.tcl from scripts/array_netlist.py --placement.

# Lengths are in um. Magic's internal grid is 5 nm.
units internal
snap internal
proc grid {value} { expr {round($value * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# A via from metal 1 to metal 2, with the metal 1 around it stretched along a strip
proc via1 {x y {along y}} {
    set dx [expr {$along eq "x" ? 0.16 : 0.13}]
    set dy [expr {$along eq "x" ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc text {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
}

# An nfet in its own guard ring, the ring's centre line at (x, y) lower left. Its gate contact
# sits on one side only, so that the other side is free for metal 1.
proc nfet {name x y w l gate} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 1 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]
    select clear
}

# site pitch: two 1.4/15 devices stacked, guard rings shared with the neighbours
set unit_w 1.4
set unit_l 15
set pitch_x [expr {$unit_l + 1.43}]
set pitch_y [expr {2 * $unit_w + 2.52}]
set side 16
set sites [expr {$side + 2}]
set array_w [expr {$sites * $pitch_x}]
set array_h [expr {$sites * $pitch_y}]

# heights in a site, before a flip: gate lines, ground line and drain stub
set gate_low 0.51
set gate_high [expr {$pitch_y - 0.51}]
set ground_y 1.485
set drain_y [expr {$pitch_y - 1.485}]

# source tracks over each unit column, one per cell
set track_x0 2.285
set track_pitch 0.64
set track_w 0.34

# supply straps, in from the matrix's sides
set strap_in 10.0
set strap_out 12.0

# A site: device B (on ground) below device A (on the drain), the shared node on the right.
# A unit's gates and drain go up to metal 2. A dummy ties everything to its ring, and the
# spare ties its drain there too.
proc site_cell {name kind} {
    global unit_w unit_l pitch_x pitch_y gate_low gate_high ground_y drain_y
    load $name
    nfet b 0 0 $unit_w $unit_l bottom
    nfet a 0 [expr {$pitch_y / 2}] $unit_w $unit_l top
    set left 0.57
    set right [expr {$pitch_x - 0.57}]
    set middle [expr {$pitch_x / 2}]

    # shared node
    rect metal1 [expr {$right - 0.115}] 2.185 [expr {$right + 0.115}] 3.135

    # source to ground line and ring
    via1 $left $ground_y
    rect metal1 -0.145 [expr {$ground_y - 0.115}] $left [expr {$ground_y + 0.115}]
    rect mcon -0.085 [expr {$ground_y - 0.085}] 0.085 [expr {$ground_y + 0.085}]

    if {$kind ne "dummy"} {
        foreach y [list $gate_low $gate_high] {
            via1 $middle $y x
        }
        via1 $left $drain_y
        rect metal2 [expr {$left - 0.16}] [expr {$drain_y - 0.15}] 15.1 [expr {$drain_y + 0.15}]
    } else {
        foreach y [list $gate_low $gate_high] {
            rect metal1 -0.145 [expr {$y - 0.115}] 0.735 [expr {$y + 0.115}]
            rect mcon -0.085 [expr {$y - 0.085}] 0.085 [expr {$y + 0.085}]
        }
    }
    if {$kind ne "unit"} {
        rect metal1 -0.145 [expr {$drain_y - 0.115}] $left [expr {$drain_y + 0.115}]
        rect mcon -0.085 [expr {$drain_y - 0.085}] 0.085 [expr {$drain_y + 0.085}]
    }
}

# steering cell heights, from the top of the cascode's ring: both rows are aligned to the
# widest cell, so that the bias, ground and output lines run straight
set steer_gap 1.0
set steer_h [expr {2 * (8 + 1.26) + $steer_gap}]
set switch_x 2.0
set drop_x 3.0
set outp_y [expr {-$steer_h - 1.2}]
set outn_y [expr {-$steer_h - 2.0}]
set pin_y [expr {-$steer_h - 3.5}]

# The cascode's source takes the source stub from above and its drain drops to a bar between
# the switches. Switch outn/on is on the left and outp/onb its mirror image on the right.
proc steer_cell {name w} {
    global steer_h switch_x drop_x outp_y outn_y pin_y
    load $name
    set half [expr {$w / 2.0}]

    # cascode
    nfet cascode -0.965 [expr {-$w - 1.26}] $w 0.5 top
    via1 0 -0.51 x
    via1 -0.395 -0.95
    rect metal2 -0.56 -1.1 0.195 -0.8
    rect via2 -0.15 -1.1 0.15 -0.8
    set bar [expr {-$w - 1.76}]
    rect metal1 0.28 [expr {$bar - 0.115}] 0.51 [expr {-0.785 - $w}]
    rect metal1 -1.895 [expr {$bar - 0.115}] 1.895 [expr {$bar + 0.115}]

    # switches
    set diff_low [expr {-$steer_h + 0.785}]
    set diff_high [expr {$diff_low + $w}]
    set gate_y [expr {-$steer_h + 0.51}]
    set drain_y [expr {$diff_low + $half}]
    foreach side {-1 1} name {left right} {
        set centre [expr {$side * $switch_x}]
        nfet $name [expr {$centre - 0.79}] -$steer_h $w 0.15 bottom

        # inner side up to the bar, its ring to the cascode's ring
        set inner [expr {$centre - $side * 0.22}]
        rect metal1 [expr {$inner - 0.115}] $diff_high [expr {$inner + 0.115}] [expr {$bar + 0.115}]
        set bridge [expr {$side * 1.04}]
        rect locali [expr {$bridge - 0.16}] [expr {-$steer_h + $w + 1.26 - 0.085}] [expr {$bridge + 0.16}] [expr {-$w - 1.26 + 0.085}]

        # gate down to its pin
        via1 $centre $gate_y x
        rect metal2 [expr {$centre - 0.195}] [expr {$gate_y - 0.15}] [expr {$centre + 0.195}] [expr {$gate_y + 0.15}]
        rect via2 [expr {$centre - 0.15}] [expr {$gate_y - 0.15}] [expr {$centre + 0.15}] [expr {$gate_y + 0.15}]
        rect metal3 [expr {$centre - 0.17}] $pin_y [expr {$centre + 0.17}] [expr {$gate_y + 0.21}]

        # drain out to its output line; both drops reach the lower line, so they match
        set outer [expr {$centre + $side * 0.22}]
        set drop [expr {$side * $drop_x}]
        via1 $outer $drain_y
        rect metal2 [expr {min($outer, $drop) - 0.2}] [expr {$drain_y - 0.15}] [expr {max($outer, $drop) + 0.2}] [expr {$drain_y + 0.15}]
        rect via2 [expr {$drop - 0.15}] [expr {$drain_y - 0.15}] [expr {$drop + 0.15}] [expr {$drain_y + 0.15}]
        rect metal3 [expr {$drop - 0.17}] [expr {$outn_y - 0.2}] [expr {$drop + 0.17}] [expr {$drain_y + 0.21}]
        set line [expr {$side < 0 ? $outn_y : $outp_y}]
        rect via3 [expr {$drop - 0.17}] [expr {$line - 0.17}] [expr {$drop + 0.17}] [expr {$line + 0.17}]

        # ring to the ground line
        set tie [expr {$centre - $side * 0.6}]
        via1 $tie -$steer_h x
        rect mcon [expr {$tie - 0.085}] [expr {-$steer_h - 0.085}] [expr {$tie + 0.085}] [expr {-$steer_h + 0.085}]
    }
}

# cells
site_cell sadtrim_array_unit unit
site_cell sadtrim_array_spare spare
site_cell sadtrim_array_dummy dummy
set steering {}
proc steer {cell weight} {
    global steering
    lappend steering $cell $weight
}
# The gradient model takes the site centres from the netlist script's pitch, which must be this one.
proc pitch {x y} {
    global pitch_x pitch_y
    if {abs($x - $pitch_x) > 1e-6 || abs($y - $pitch_y) > 1e-6} {
        error "placement.tcl gives a site pitch of $x x $y um, the layout draws $pitch_x x $pitch_y um"
    }
}
array set placed {}
proc site {row column cell} {
    global placed
    set placed($row,$column) $cell
}
source placement.tcl
foreach weight [lsort -integer -unique [dict values $steering]] {
    steer_cell sadtrim_array_steer$weight [expr {$weight / 2.0}]
}

load sadtrim_array

proc local {i y} {
    global pitch_y
    expr {$i % 2 ? ($i + 1) * $pitch_y - $y : $i * $pitch_y + $y}
}
proc track_x {j k} {
    global pitch_x track_x0 track_pitch
    expr {$j * $pitch_x + $track_x0 + $k * $track_pitch}
}
proc strap_x {net} {
    global strap_in strap_out array_w
    set inset [expr {$net eq "vbn" ? $strap_in : $strap_out}]
    list [expr {-$inset - 0.5}] [expr {$array_w + $inset + 0.5}]
}

# The matrix's row 0 is at the top. Every other row is flipped, so that each cell's mirrored
# sites hold both orientations of the stacked pair.
for {set i 0} {$i < $sites} {incr i} {
    set row [expr {$side - $i}]
    set y [expr {$i * $pitch_y}]
    for {set j 0} {$j < $sites} {incr j} {
        set x [expr {$j * $pitch_x}]
        set name sadtrim_array_dummy
        if {[info exists placed($row,[expr {$j - 1}])]} {
            set name [expr {$placed($row,[expr {$j - 1}]) eq "spare" ? "sadtrim_array_spare" : "sadtrim_array_unit"}]
        }
        if {$i % 2} {
            getcell $name v child 0 0 parent [grid $x] [grid [expr {$y + $pitch_y}]]
        } else {
            getcell $name child 0 0 parent [grid $x] [grid $y]
        }
    }
}

# Rows: ground line in every row, two gate lines in the unit rows; all run out to the straps
set west [expr {-$strap_out - 1.5}]
set east [expr {$array_w + $strap_out + 1.5}]
for {set i 0} {$i < $sites} {incr i} {
    set lines [list vss [local $i $ground_y]]
    if {$i > 0 && $i <= $side} {
        lappend lines vbn [local $i $gate_low] vbn [local $i $gate_high]
    }
    foreach {net line} $lines {
        rect metal2 $west [expr {$line - 0.15}] $east [expr {$line + 0.15}]
        foreach x [strap_x $net] {
            rect via2 [expr {$x - 0.5}] [expr {$line - 0.15}] [expr {$x + 0.5}] [expr {$line + 0.15}]
        }
    }
}

# Source tracks: one per cell over every unit column, and buses below the matrix, each group
# between two grounded ones. Every track and every stub crosses the whole bus band, so that the
# unary cells see the same wiring.
set bus_y0 -1.5
set bus_pitch 0.64
set top_y [expr {($side + 1) * $pitch_y}]
set cells [expr {[llength $steering] / 2}]
set bus_low [expr {$bus_y0 - $cells * $bus_pitch - 0.2}]
for {set k -1} {$k <= $cells} {incr k} {
    set bus [expr {$bus_y0 - $k * $bus_pitch}]
    rect metal4 -0.17 [expr {$bus - 0.17}] [expr {$array_w + 0.17}] [expr {$bus + 0.17}]
}
for {set j 1} {$j <= $side} {incr j} {
    for {set k -1} {$k <= $cells} {incr k} {
        set x [track_x $j $k]
        rect metal3 $x $bus_low [expr {$x + $track_w}] $top_y
        if {$k >= 0 && $k < $cells} {
            set bus [expr {$bus_y0 - $k * $bus_pitch}]
            rect via3 $x [expr {$bus - 0.17}] [expr {$x + $track_w}] [expr {$bus + 0.17}]
            continue
        }
        foreach bus [list [expr {$bus_y0 + $bus_pitch}] [expr {$bus_y0 - $cells * $bus_pitch}]] {
            rect via3 $x [expr {$bus - 0.17}] [expr {$x + $track_w}] [expr {$bus + 0.17}]
        }
        for {set i 0} {$i <= $side} {incr i} {
            set y [local $i $ground_y]
            rect via2 $x [expr {$y - 0.15}] [expr {$x + $track_w}] [expr {$y + 0.15}]
        }
    }
}
foreach key [array names placed] {
    set cell $placed($key)
    if {$cell eq "spare"} continue
    lassign [split $key ,] row column
    set i [expr {$side - $row}]
    set x [track_x [expr {$column + 1}] $cell]
    set y [local $i $drain_y]
    rect via2 $x [expr {$y - 0.15}] [expr {$x + $track_w}] [expr {$y + 0.15}]
}

# Steering row: cell k sits under the gap between unit columns k and k + 1, where its stub
# comes down clear of every track
set steer_top [expr {$bus_y0 - $cells * $bus_pitch - 1.5}]
foreach {cell weight} $steering {
    set x [expr {$cell * $pitch_x}]
    getcell sadtrim_array_steer$weight child 0 0 parent [grid $x] [grid $steer_top]
    set bus [expr {$bus_y0 - $cell * $bus_pitch}]
    rect metal3 [expr {$x - 0.17}] [expr {$steer_top - 1.13}] [expr {$x + 0.17}] [expr {$bus_y0 + 0.2}]
    rect via3 [expr {$x - 0.17}] [expr {$bus - 0.17}] [expr {$x + 0.17}] [expr {$bus + 0.17}]
    text on$cell metal3 [expr {$x - $switch_x - 0.17}] [expr {$steer_top + $pin_y}] [expr {$x - $switch_x + 0.17}] [expr {$steer_top + $pin_y + 0.34}]
    text onb$cell metal3 [expr {$x + $switch_x - 0.17}] [expr {$steer_top + $pin_y}] [expr {$x + $switch_x + 0.17}] [expr {$steer_top + $pin_y + 0.34}]
}
set vbc_y [expr {$steer_top - 0.51}]
set ground [expr {$steer_top - $steer_h}]
rect metal2 $west [expr {$vbc_y - 0.14}] $east [expr {$vbc_y + 0.14}]
rect metal2 $west [expr {$ground - 0.15}] $east [expr {$ground + 0.15}]
foreach x [strap_x vss] {
    rect via2 [expr {$x - 0.5}] [expr {$ground - 0.15}] [expr {$x + 0.5}] [expr {$ground + 0.15}]
}
set row_east [expr {($cells - 0.5) * $pitch_x}]
foreach net {outp outn} {
    set y [expr {$steer_top + [set ${net}_y]}]
    rect metal4 $west [expr {$y - 0.2}] $row_east [expr {$y + 0.2}]
    text $net metal4 $west [expr {$y - 0.2}] [expr {$west + 0.4}] [expr {$y + 0.2}]
}

# Straps on both sides feed VBN and ground from both ends of every row
foreach net {vbn vss} low [list $pitch_y $ground] high [list $top_y $array_h] {
    foreach x [strap_x $net] {
        rect metal3 [expr {$x - 0.5}] [expr {$low - 0.3}] [expr {$x + 0.5}] [expr {$high + 0.3}]
        text $net metal3 [expr {$x - 0.5}] [expr {$high - 0.85}] [expr {$x + 0.5}] [expr {$high + 0.15}]
    }
}
text vbc metal2 $west [expr {$vbc_y - 0.14}] [expr {$west + 0.4}] [expr {$vbc_y + 0.14}]
text vbc metal2 [expr {$east - 0.4}] [expr {$vbc_y - 0.14}] $east [expr {$vbc_y + 0.14}]

gds write sadtrim_array.gds
