# bitcell: the 6T cell of the array, painted shapes on the logic rules

set output build/layout/bitcell.gds

drc off
units internal
snap internal
load bitcell

# coordinates in um from the lower left corner, on Magic's 5 nm grid
proc grid {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}

# Columns, left to right: bl leg, q, PD0 and PU0 gate, vss and vdd, PD1 and PU1 gate,
# qb, blb leg. Neighbouring cells are 0.56 apart at the edge, where the word-line
# poly is contacted and the well is tapped.
set width 2.2
set height 3.2
set edge 0.28
set x_q [expr {$edge + 0.21}]
set x_g0 [expr {$x_q + 0.37}]
set x_c [expr {$x_g0 + 0.24}]
set x_g1 [expr {$x_c + 0.24}]
set x_qb [expr {$x_g1 + 0.37}]

# Rows, bottom to top: vss rail, bitline contacts, word line, pull-downs, gate contacts,
# pull-ups, vdd rail
set y_bit 0.41
set y_wl 0.7
set y_n 1.4
set y_g0 1.885
set y_g1 2.225
set y_p 2.755
set y_tap 2.6
set rail 0.14

# n diffusion: the pull-down strip with the pass-gate legs hanging from its ends
rect ndiff [expr {$x_q - 0.21}] [expr {$y_n - 0.21}] [expr {$x_qb + 0.21}] [expr {$y_n + 0.21}]
foreach x [list $x_q $x_qb] {
    rect ndiff [expr {$x - 0.21}] [expr {$y_bit - 0.125}] [expr {$x + 0.21}] [expr {$y_n}]
}

# p diffusion and its well, high Vt
rect nwell -0.385 2.2 $width $height
rect pdiff [expr {$x_q + 0.03}] [expr {$y_p - 0.21}] [expr {$x_qb - 0.03}] [expr {$y_p + 0.21}]

# word line: one poly line through both pass gates, contacted at the left edge
rect poly -0.165 [expr {$y_wl - 0.15}] $width [expr {$y_wl + 0.15}]
foreach x [list $x_q $x_qb] {
    rect nfet [expr {$x - 0.21}] [expr {$y_wl - 0.15}] [expr {$x + 0.21}] [expr {$y_wl + 0.15}]
}
square polycont 0 $y_wl 0.085

# inverter gates, each with its contact pad in the gap between the strips
foreach x [list $x_g0 $x_g1] {
    rect poly [expr {$x - 0.075}] [expr {$y_n - 0.34}] [expr {$x + 0.075}] [expr {$y_p + 0.34}]
    rect nfet [expr {$x - 0.075}] [expr {$y_n - 0.21}] [expr {$x + 0.075}] [expr {$y_n + 0.21}]
    rect pfethvt [expr {$x - 0.075}] [expr {$y_p - 0.21}] [expr {$x + 0.075}] [expr {$y_p + 0.21}]
}
foreach x [list $x_g0 $x_g1] y [list $y_g0 $y_g1] {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
}
square polycont $x_g0 $y_g0 0.085
square polycont $x_g1 $y_g1 0.085

# diffusion contacts
foreach x [list $x_q $x_qb] {
    square ndiffc $x $y_bit 0.085
}
foreach x [list $x_q $x_c $x_qb] {
    square ndiffc $x $y_n 0.085
}
foreach x [list [expr {$x_q + 0.155}] $x_c [expr {$x_qb - 0.155}]] {
    square pdiffc $x $y_p 0.085
}

# taps: substrate under the vss rail, well at the left edge
rect psubdiff [expr {$x_c - 0.125}] -0.205 [expr {$x_c + 0.125}] 0.205
square psubdiffcont $x_c 0 0.085
rect nsubdiff -0.205 [expr {$y_tap - 0.125}] 0.205 [expr {$y_tap + 0.125}]
square nsubdiffcont 0 $y_tap 0.085

# li: q and qb from strip to strip, each crossing over to the other gate. The risers
# step out by 0.05 um to clear the gate contacts.
foreach x [list $x_q $x_qb] side {1 -1} {
    rect locali [expr {$x - 0.085}] [expr {$y_n - 0.165}] [expr {$x + 0.085}] [expr {$y_n + 0.165}]
    set x_rise [expr {$x - $side * 0.05}]
    rect locali [expr {$x_rise - 0.085}] $y_n [expr {$x_rise + 0.085}] [expr {$y_p + 0.085}]
    set x_p [expr {$x + $side * 0.155}]
    rect locali [expr {min($x_rise, $x_p + $side * 0.08) - 0.085}] [expr {$y_p - 0.085}] [expr {max($x_rise, $x_p + $side * 0.08) + 0.085}] [expr {$y_p + 0.085}]
}
rect locali [expr {$x_g0 - 0.165}] [expr {$y_g0 - 0.085}] [expr {$x_qb + 0.085}] [expr {$y_g0 + 0.085}]
rect locali [expr {$x_q - 0.085}] [expr {$y_g1 - 0.085}] [expr {$x_g1 + 0.165}] [expr {$y_g1 + 0.085}]

# li: vss and vdd straight to their rails, the well tap up to vdd, the word line up to its strap
rect locali [expr {$x_c - 0.085}] -0.165 [expr {$x_c + 0.085}] [expr {$y_n + 0.165}]
rect locali [expr {$x_c - 0.085}] [expr {$y_p - 0.165}] [expr {$x_c + 0.085}] [expr {$height + 0.085}]
rect locali -0.085 [expr {$y_tap - 0.085}] 0.085 [expr {$height + 0.085}]
rect locali -0.165 [expr {$y_tap - 0.085}] 0.165 [expr {$y_tap + 0.085}]
rect locali -0.085 [expr {$y_wl - 0.165}] 0.085 2.135
foreach x [list $x_q $x_qb] {
    rect locali [expr {$x - 0.085}] [expr {$y_bit - 0.165}] [expr {$x + 0.085}] [expr {$y_bit + 0.165}]
}

# li to metal1
square viali $x_c 0 0.085
square viali $x_c $height 0.085
square viali 0 $height 0.085
square viali 0 2.05 0.085

# metal1: rails shared with the mirrored rows, the word-line strap, bitline landings
rect metal1 -0.145 -$rail $width $rail
rect metal1 -0.145 [expr {$height - $rail}] $width [expr {$height + $rail}]
rect metal1 -0.145 1.89 $width 2.21
foreach x [list $x_q $x_qb] {
    square viali $x $y_bit 0.085
    via1 $x $y_bit
}

# metal2 bitlines across the cell
foreach x [list $x_q $x_qb] {
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
}

# storage nodes named for probes, not ports
box values [grid $x_q] [grid $y_g1] [grid $x_q] [grid $y_g1]
label q c locali
box values [grid $x_qb] [grid $y_g0] [grid $x_qb] [grid $y_g0]
label qb c locali

pin bl metal2 [expr {$x_q - 0.13}] 0 [expr {$x_q + 0.13}] 0.2
pin blb metal2 [expr {$x_qb - 0.13}] 0 [expr {$x_qb + 0.13}] 0.2
pin wl metal1 0 1.89 0.3 2.21
pin vdd metal1 0 [expr {$height - $rail}] 0.3 $height
pin vss metal1 0 0 0.3 $rail

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
