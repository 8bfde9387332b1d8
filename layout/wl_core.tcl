# wl_core: the VDD_WL selector and its sixteen word-line drivers, from the kit's generators

set output build/layout/wl_core.gds

drc off
units internal
snap internal
load wl_core

# coordinates in um from the lower left corner, on Magic's 5 nm grid
proc grid {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

# One generated cell for each parameter set, placed with its origin at (x, y).
# Resistors are turned a quarter, so their units lie across the cell.
set made [dict create]
proc place {name device x y args} {
    global made
    set key [list $device {*}$args]
    if {![dict exists $made $key]} {
        dict set made $key [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    # With a gate contact on one end only, the generator centres the whole device and
    # not its channel (pad 0.165 against poly end 0.13), so shift it back to (x, y).
    set contacts [dict merge {topc 1 botc 1} [dict filter $args key topc botc]]
    set reach [expr {([string match pfet* $device] ? 0.32 : 0.275) + 0.165 - 0.13}]
    set y [expr {$y + ([dict get $contacts topc] - [dict get $contacts botc]) * $reach / 2.0}]
    set orient [expr {[string match res* $device] ? 90 : 0}]
    getcell [dict get $made $key] $orient child 0 0 parent [grid $x] [grid $y]
    identify $name
}

# Generator geometry: source and drain strips and gate contacts on a 0.48 um finger pitch.
# At l = 0.15 the contacts of a multi-finger device alternate, bottom on even fingers.
proc strip {x nf j} { return [expr {$x + ($j - $nf / 2.0) * 0.48}] }
proc finger {x nf i} { return [expr {$x + ($i - ($nf - 1) / 2.0) * 0.48}] }
proc gate_reach {device w} { return [expr {$w / 2.0 + ([string match pfet* $device] ? 0.32 : 0.275)}] }

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# li to metal1 on a tap
proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make
}

# floor plan, with the resistor row centred on (xc, yc)
set width 15.4
set pitch 3.2
set rows 16
set units 81
set unit_pitch 0.83
set xc 9.6
set yc 47.525
set ring_half 34.025
set y_driver [expr {$yc + $ring_half + 1.5}]
set y_top [expr {$y_driver + $rows * $pitch}]
set y_nrow 10.5
set y_prow 4.5

# straps: vss on the left, vdd_wl over the driver pull-ups and the left resistor heads,
# and a second vdd_wl strap over the right resistor heads
set vdd_wl_left {4.0 7.2}
set vdd_wl_right [list [expr {$xc + 2.6}] [expr {$xc + 4.9}]]
rect metal3 0.5 [expr {$y_nrow - 0.6}] 1.5 $y_top
rect metal3 [lindex $vdd_wl_left 0] [expr {$y_nrow - 0.1}] [lindex $vdd_wl_left 1] $y_top
set y_bar [expr {$yc + $ring_half + 0.2}]
rect metal3 [lindex $vdd_wl_left 0] $y_bar [lindex $vdd_wl_right 1] [expr {$y_bar + 1.1}]
rect metal3 [lindex $vdd_wl_right 0] [expr {$yc - 18.5}] [lindex $vdd_wl_right 1] [expr {$y_bar + 1.1}]

# ---------------------------------------------------------------- word-line drivers

set x_ptap 1.0
set x_link 1.9
set x_nfet 3.0
set x_pfet 5.1
set x_ntap 6.8

# tap stripes and the pull-up well
rect psubdiff [expr {$x_ptap - 0.205}] [expr {$y_driver + 0.2}] [expr {$x_ptap + 0.205}] [expr {$y_top - 0.2}]
rect psubdiffcont [expr {$x_ptap - 0.085}] [expr {$y_driver + 0.3}] [expr {$x_ptap + 0.085}] [expr {$y_top - 0.3}]
rect nsubdiff [expr {$x_ntap - 0.205}] [expr {$y_driver + 0.2}] [expr {$x_ntap + 0.205}] [expr {$y_top - 0.2}]
rect nsubdiffcont [expr {$x_ntap - 0.085}] [expr {$y_driver + 0.3}] [expr {$x_ntap + 0.085}] [expr {$y_top - 0.3}]
foreach x [list $x_ptap $x_ntap] {
    rect locali [expr {$x - 0.085}] [expr {$y_driver + 0.22}] [expr {$x + 0.085}] [expr {$y_top - 0.22}]
}
rect nwell 3.76 $y_driver 7.25 $y_top

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$y_driver + $pitch / 2.0 + $row * $pitch}]

    place pull_down$row nfet_01v8 $x_nfet $y w 2 l 0.15 nf 1 guard 0
    place pull_up$row pfet_01v8 $x_pfet $y w 2 l 0.15 nf 4 guard 0

    # dec_n: top and bottom gate bars joined on the decoder side
    foreach side {1 -1} {
        via1 $x_nfet [expr {$y + $side * [gate_reach nfet 2]}]
    }
    for {set i 0} {$i < 4} {incr i} {
        via1 [finger $x_pfet 4 $i] [expr {$y + ($i % 2 ? 1 : -1) * [gate_reach pfet 2]}]
    }
    rect metal2 0 [expr {$y + 1.11}] [expr {[finger $x_pfet 4 3] + 0.18}] [expr {$y + 1.48}]
    rect metal2 [expr {$x_link - 0.15}] [expr {$y - 1.48}] [expr {[finger $x_pfet 4 2] + 0.16}] [expr {$y - 1.11}]
    rect metal2 [expr {$x_link - 0.15}] [expr {$y - 1.48}] [expr {$x_link + 0.15}] [expr {$y + 1.48}]
    pin dec_n$row metal2 0 [expr {$y + 1.11}] 0.3 [expr {$y + 1.48}]

    # wl from the pull-down and the two inner pull-up drains to the array side
    foreach x [list [expr {$x_nfet + 0.22}] [strip $x_pfet 4 1] [strip $x_pfet 4 3]] {
        via1 $x [expr {$y + 0.45}]
    }
    rect metal2 [expr {$x_nfet + 0.07}] [expr {$y + 0.29}] $width [expr {$y + 0.61}]
    pin wl$row metal2 [expr {$width - 0.3}] [expr {$y + 0.29}] $width [expr {$y + 0.61}]

    # vdd_wl on the outer pull-up sources and the well tap, up to the strap
    foreach x [list [strip $x_pfet 4 0] [strip $x_pfet 4 2] [strip $x_pfet 4 4] $x_ntap] {
        via1 $x [expr {$y - 0.45}]
    }
    mcon $x_ntap [expr {$y - 0.45}]
    rect metal2 [expr {[strip $x_pfet 4 0] - 0.16}] [expr {$y - 0.65}] [expr {$x_ntap + 0.3}] [expr {$y - 0.25}]
    via2 [expr {[strip $x_pfet 4 0] + 0.46}] [expr {$y - 0.45}]
    via2 [expr {$x_ntap - 0.35}] [expr {$y - 0.45}]

    # vss from the pull-down source to the tap stripe and the strap
    rect metal1 [expr {$x_ptap - 0.2}] [expr {$y - 0.15}] [expr {$x_nfet - 0.22}] [expr {$y + 0.15}]
    mcon $x_ptap $y
    via1 $x_ptap $y
    rect metal2 [expr {$x_ptap - 0.185}] [expr {$y - 0.3}] [expr {$x_ptap + 0.185}] [expr {$y + 0.3}]
    via2 $x_ptap $y
}

# ---------------------------------------------------------------- divider

# One row of 81 equal units, turned so that each unit lies across the cell. From the top:
# a dummy, legs 0 to 6, the two top-branch units and a dummy.
place resistors res_high_po_0p35 $xc $yc w 0.35 l 5.5 nx $units

proc unit_y {k} {
    global yc unit_pitch units
    return [expr {$yc + (($units - 1) / 2.0 - $k) * $unit_pitch}]
}

# resistor heads, metal1 spans 2.695 to 4.8 um either side of the row's axis
proc head {side k} {
    global xc
    set y [unit_y $k]
    if {$side eq "L"} {
        return [list [expr {$xc - 4.8}] [expr {$y - 0.125}] [expr {$xc - 2.695}] [expr {$y + 0.125}]]
    }
    return [list [expr {$xc + 2.695}] [expr {$y - 0.125}] [expr {$xc + 4.8}] [expr {$y + 0.125}]]
}

proc bridge {side k} {
    lassign [head $side $k] x0 - x1 y1
    lassign [head $side [expr {$k + 1}]] - y0
    rect metal1 $x0 $y0 $x1 $y1
}

proc vdd_wl_head {side k} {
    global xc
    set x [expr {$side eq "L" ? $xc - 3.5 : $xc + 4.0}]
    via1 $x [unit_y $k]
    via2 $x [unit_y $k]
}

set x_switch 3.2
set x_foot 2.35
set leg_units {14 13 12 11 10 9 8}
set first 1
foreach leg {0 1 2 3 4 5 6} count $leg_units {
    set last [expr {$first + $count - 1}]

    # An even leg starts and ends on the left heads, an odd one starts on the right.
    # Either way its far end comes out on the left, beside its switch.
    set start [expr {$count % 2 == 0 ? "L" : "R"}]
    set other [expr {$start eq "L" ? "R" : "L"}]
    vdd_wl_head $start $first
    for {set k $first} {$k < $last} {incr k} {
        bridge [expr {($k - $first) % 2 == 0 ? $other : $start}] $k
    }

    set y [unit_y $last]
    via1 [expr {$xc - 4.45}] $y
    rect metal2 [expr {$x_switch + 0.09}] [expr {$y - 0.16}] [expr {$xc - 4.32}] [expr {$y + 0.16}]

    place switch$leg nfet_01v8 $x_switch $y w 1 l 0.15 nf 1 guard 0 botc 0
    via1 [expr {$x_switch + 0.22}] $y
    rect metal1 [expr {$x_foot - 0.15}] [expr {$y - 0.15}] [expr {$x_switch - 0.105}] [expr {$y + 0.15}]
    via1 $x_switch [expr {$y + 0.775}]
    rect metal2 0 [expr {$y + 0.615}] [expr {$x_switch + 0.13}] [expr {$y + 0.935}]
    pin leg$leg metal2 0 [expr {$y + 0.615}] 0.3 [expr {$y + 0.935}]

    # ring to vss, between this switch and the next
    if {$leg < 6} {
        set y_tie [expr {$y - 3.3}]
        mcon [expr {$xc - 5.395}] $y_tie
        via1 [expr {$xc - 5.395}] $y_tie
        rect metal2 0.8 [expr {$y_tie - 0.16}] [expr {$xc - 5.265}] [expr {$y_tie + 0.16}]
        via2 1.0 $y_tie
    }

    set first [expr {$last + 1}]
}
set y_foot_top [unit_y [lindex $leg_units 0]]

# top branch: two units in parallel, mid on the right heads, vdd_wl on the left
set top_units [list $first [expr {$first + 1}]]
bridge L $first
bridge R $first
foreach k $top_units { vdd_wl_head L $k }
set y_mid [unit_y [lindex $top_units 1]]
via1 [expr {$xc + 3.4}] $y_mid

# dummies at both ends, heads tied to the ring through li
foreach k [list 0 [expr {$units - 1}]] edge [list [expr {$yc + $ring_half}] [expr {$yc - $ring_half}]] {
    set y [unit_y $k]
    foreach x0 [list [expr {$xc - 4.6}] [expr {$xc + 2.9}]] {
        rect locali $x0 [expr {min($y, $edge)}] [expr {$x0 + 1.7}] [expr {max($y, $edge)}]
    }
}

# ---------------------------------------------------------------- enable, P2, P1, N1 and clamp

set x_inv 1.3
set x_n1 3.4
set x_clamp 5.6
set x_p2 5.0
set x_p1 11.2

place inverter_n nfet_01v8 $x_inv $y_nrow w 1.5 l 0.15 nf 1 guard 0 topc 1 botc 0
place inverter_p pfet_01v8 $x_inv $y_prow w 3 l 0.15 nf 1 guard 0 topc 0 botc 0
place n1 nfet_01v8 $x_n1 $y_nrow w 4 l 0.15 nf 1 guard 0 botc 0
place clamp nfet_01v8 $x_clamp $y_nrow w 1 l 0.15 nf 1 guard 0 topc 0
place p2 pfet_01v8_hvt $x_p2 $y_prow w 6 l 0.15 nf 10 guard 0
place p1 pfet_01v8 $x_p1 $y_prow w 6 l 0.15 nf 10 guard 0

# The inverter's two gates are one poly line, so no gate pad sits beside the output strip.
rect poly [expr {$x_inv - 0.075}] [expr {$y_prow + 1.5}] [expr {$x_inv + 0.075}] [expr {$y_nrow - 0.75}]
rect metal1 [expr {$x_inv + 0.105}] [expr {$y_prow + 1.0}] [expr {$x_inv + 0.335}] [expr {$y_nrow - 0.4}]

# foot: the switches' sources down to N1
rect metal1 [expr {$x_foot - 0.15}] [expr {$y_nrow + 1.2}] [expr {$x_foot + 0.15}] [expr {$y_foot_top + 0.15}]
rect metal1 [expr {$x_foot - 0.15}] [expr {$y_nrow + 1.2}] [expr {$x_n1 - 0.105}] [expr {$y_nrow + 1.5}]

# wl_en to the inverter and N1
via1 $x_inv [expr {$y_nrow + 1.025}]
via1 $x_n1 [expr {$y_nrow + 2.275}]
rect metal2 0 [expr {$y_nrow + 0.865}] [expr {$x_n1 + 0.13}] [expr {$y_nrow + 1.185}]
rect metal2 [expr {$x_n1 - 0.13}] [expr {$y_nrow + 0.865}] [expr {$x_n1 + 0.13}] [expr {$y_nrow + 2.435}]
pin wl_en metal2 0 [expr {$y_nrow + 0.865}] 0.3 [expr {$y_nrow + 1.185}]

# clamp gate and drain
via1 $x_clamp [expr {$y_nrow - 0.775}]
rect metal2 0 [expr {$y_nrow - 0.935}] [expr {$x_clamp + 0.13}] [expr {$y_nrow - 0.615}]
pin clamp metal2 0 [expr {$y_nrow - 0.935}] 0.3 [expr {$y_nrow - 0.615}]
via1 [expr {$x_clamp + 0.22}] [expr {$y_nrow + 0.3}]
via2 [expr {$x_clamp + 0.22}] [expr {$y_nrow + 0.3}]

# vss bus under the N row, down to the gate of P1
set x_p1_link [expr {[strip $x_p1 10 0] - 0.42}]
foreach x [list [expr {$x_inv - 0.22}] [expr {$x_n1 + 0.22}] [expr {$x_clamp - 0.22}]] {
    via1 $x [expr {$y_nrow - 0.3}]
}
rect metal2 0.6 [expr {$y_nrow - 0.46}] [expr {$x_p1_link + 0.13}] [expr {$y_nrow - 0.14}]
via2 0.8 [expr {$y_nrow - 0.3}]
rect metal2 [expr {$x_p1_link - 0.13}] [expr {$y_prow + 3.16}] [expr {$x_p1_link + 0.13}] [expr {$y_nrow - 0.14}]
via1 $x_p1_link [expr {$y_prow + [gate_reach pfet 6]}]

# Gate bars of P2 and P1: the fingers' contacts alternate between top and bottom,
# so each device gets a bar on both ends joined by a link on its left.
set reach [gate_reach pfet 6]
foreach x_dev [list $x_p2 $x_p1] {
    set x_link [expr {[strip $x_dev 10 0] - 0.42}]
    set x_top [expr {[finger $x_dev 10 9] + 0.145}]
    set x_bottom [expr {[finger $x_dev 10 8] + 0.145}]
    rect metal1 [expr {$x_link - 0.115}] [expr {$y_prow + $reach - 0.115}] $x_top [expr {$y_prow + $reach + 0.115}]
    rect metal1 [expr {$x_link - 0.115}] [expr {$y_prow - $reach - 0.115}] $x_bottom [expr {$y_prow - $reach + 0.115}]
    rect metal1 [expr {$x_link - 0.115}] [expr {$y_prow - $reach - 0.115}] [expr {$x_link + 0.115}] [expr {$y_prow + $reach + 0.115}]
}

# en_n from the inverter output to the gate link of P2
rect metal1 [expr {$x_inv + 0.22}] [expr {$y_prow - 0.15}] [expr {[strip $x_p2 10 0] - 0.305}] [expr {$y_prow + 0.15}]

# source and drain bars: vdd and mid above the middle, top (P2 drain to P1 source) below
set y_upper [expr {$y_prow + 1.2}]
set y_lower [expr {$y_prow - 1.2}]
via1 [expr {$x_inv - 0.22}] $y_upper
for {set j 0} {$j <= 10} {incr j} {
    set x2 [strip $x_p2 10 $j]
    set x1 [strip $x_p1 10 $j]
    if {$j % 2 == 0} {
        via1 $x2 $y_upper
        via1 $x1 $y_lower
    } else {
        via1 $x2 $y_lower
        via1 $x1 $y_upper
    }
}
rect metal2 0 [expr {$y_upper - 0.16}] [expr {$x_p2 + 2.6}] [expr {$y_upper + 0.16}]
rect metal2 [expr {$x_p1 - 2.1}] [expr {$y_upper - 0.16}] [expr {$x_p1 + 2.6}] [expr {$y_upper + 0.16}]
rect metal2 [expr {$x_p2 - 2.1}] [expr {$y_lower - 0.16}] [expr {$x_p1 + 2.6}] [expr {$y_lower + 0.16}]
pin vdd metal2 0 [expr {$y_upper - 0.16}] 0.3 [expr {$y_upper + 0.16}]

# mid from the top branch down to the P1 drains
rect metal2 [expr {$xc + 3.27}] [expr {$y_upper - 0.16}] [expr {$xc + 3.53}] [expr {$y_mid + 0.16}]

# well and tap of the enable row, tied to vdd on the left edge
rect nwell 0 0 14.3 8.0
rect nsubdiff 0.3 0.295 14.0 0.705
rect nsubdiffcont 0.42 0.415 13.88 0.585
rect locali 0.34 0.415 13.96 0.585
mcon 0.6 0.5
via1 0.6 0.5
rect metal2 0.47 0.34 0.73 [expr {$y_upper + 0.16}]

pin vss metal3 0.5 [expr {$y_top - 1.0}] 1.5 $y_top
pin vdd_wl metal3 [lindex $vdd_wl_left 0] [expr {$y_top - 1.0}] [lindex $vdd_wl_left 1] $y_top

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
