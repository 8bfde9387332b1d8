# column_slice: one bit of column periphery under a pair of columns, painted shapes

set output build/layout/column_slice.gds

drc off
units internal
snap internal
load column_slice

# Shapes are given in um with x from the left edge and d measured down from the top
# edge, and painted once the height is known, so that the origin is the lower left.
set shapes {}
set labels {}
proc grid {value} { return [expr {int(round($value * 200.0))}] }

set dshift 0.0
proc rect {layer x0 d0 x1 d1} {
    global shapes dshift
    lappend shapes [list $layer $x0 [expr {$d0 + $dshift}] $x1 [expr {$d1 + $dshift}]]
}

proc square {layer x d half} {
    rect $layer [expr {$x - $half}] [expr {$d - $half}] [expr {$x + $half}] [expr {$d + $half}]
}

proc pin {name layer x0 d0 x1 d1} {
    global labels dshift
    lappend labels [list $name $layer $x0 [expr {$d0 + $dshift}] $x1 [expr {$d1 + $dshift}] 1]
}

proc tag {name layer x d} {
    global labels dshift
    set d [expr {$d + $dshift}]
    lappend labels [list $name $layer $x $d $x $d 0]
}

# li to metal1
proc mcon {x d} {
    square viali $x $d 0.085
    rect metal1 [expr {$x - 0.145}] [expr {$d - 0.115}] [expr {$x + 0.145}] [expr {$d + 0.115}]
}

proc via2 {x d} {
    rect metal2 [expr {$x - 0.185}] [expr {$d - 0.14}] [expr {$x + 0.185}] [expr {$d + 0.14}]
    rect metal3 [expr {$x - 0.205}] [expr {$d - 0.205}] [expr {$x + 0.205}] [expr {$d + 0.205}]
    square via2 $x $d 0.14
}

proc via1 {x d} {
    rect metal1 [expr {$x - 0.16}] [expr {$d - 0.13}] [expr {$x + 0.16}] [expr {$d + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$d - 0.16}] [expr {$x + 0.13}] [expr {$d + 0.16}]
    square via1 $x $d 0.13
}

# li up to metal2
proc stack {x d} {
    mcon $x $d
    via1 $x $d
}

# Contact rows: a strip across the source or drain, with li 0.08 past the contact
# along its length.
proc vstrip {type x d0 d1} {
    rect $type [expr {$x - 0.085}] [expr {$d0 + 0.06}] [expr {$x + 0.085}] [expr {$d1 - 0.06}]
    rect locali [expr {$x - 0.085}] [expr {$d0 - 0.02}] [expr {$x + 0.085}] [expr {$d1 + 0.02}]
}

proc hstrip {type d x0 x1} {
    rect $type [expr {$x0 + 0.06}] [expr {$d - 0.085}] [expr {$x1 - 0.06}] [expr {$d + 0.085}]
    rect locali [expr {$x0 - 0.02}] [expr {$d - 0.085}] [expr {$x1 + 0.02}] [expr {$d + 0.085}]
}

# Gates: a vertical gate of length l centred on x over d0..d1 with poly past both
# ends, or a horizontal gate centred on d over x0..x1.
proc vgate {type x l d0 d1 {up 0.13} {down 0.13}} {
    set h [expr {$l / 2.0}]
    rect poly [expr {$x - $h}] [expr {$d0 - $up}] [expr {$x + $h}] [expr {$d1 + $down}]
    rect $type [expr {$x - $h}] $d0 [expr {$x + $h}] $d1
}

proc hgate {type d l x0 x1 {left 0.13} {right 0.13} {channels {}}} {
    set h [expr {$l / 2.0}]
    rect poly [expr {$x0 - $left}] [expr {$d - $h}] [expr {$x1 + $right}] [expr {$d + $h}]
    if {$channels eq {}} { set channels [list $x0 $x1] }
    foreach {c0 c1} $channels {
        rect $type $c0 [expr {$d - $h}] $c1 [expr {$d + $h}]
    }
}

# poly contact with its pad, long along x (h) or along d (v)
proc pcont {x d {dir h}} {
    square polycont $x $d 0.085
    if {$dir eq "h"} {
        rect poly [expr {$x - 0.165}] [expr {$d - 0.135}] [expr {$x + 0.165}] [expr {$d + 0.135}]
        rect locali [expr {$x - 0.165}] [expr {$d - 0.085}] [expr {$x + 0.165}] [expr {$d + 0.085}]
    } else {
        rect poly [expr {$x - 0.135}] [expr {$d - 0.165}] [expr {$x + 0.135}] [expr {$d + 0.165}]
        rect locali [expr {$x - 0.085}] [expr {$d - 0.165}] [expr {$x + 0.085}] [expr {$d + 0.165}]
    }
}

proc li {x0 d0 x1 d1} { rect locali $x0 $d0 $x1 $d1 }
proc m1 {x0 d0 x1 d1} { rect metal1 $x0 $d0 $x1 $d1 }
proc m2 {x0 d0 x1 d1} { rect metal2 $x0 $d0 $x1 $d1 }
proc vli {x d0 d1} { rect locali [expr {$x - 0.085}] $d0 [expr {$x + 0.085}] $d1 }
proc vm2 {x d0 d1} { rect metal2 [expr {$x - 0.13}] $d0 [expr {$x + 0.13}] $d1 }

# horizontal lines across the whole width, centred on d
set width 4.4
proc rail {d {half 0.1}} {
    global width
    rect metal1 0 [expr {$d - $half}] $width [expr {$d + $half}]
}

proc line {name d {half 0.1}} {
    global width
    rect metal1 0 [expr {$d - $half}] $width [expr {$d + $half}]
    pin $name metal1 0 [expr {$d - $half}] 0.3 [expr {$d + $half}]
}

# bitline columns, as in the array
set x_bl0 0.49
set x_blb0 1.71
set x_bl1 2.69
set x_blb1 3.91

# sense, write and data tracks on metal2
set x_sbl 1.1
set x_sblb 3.3
set x_wbl 0.49
set x_wblb 2.2

# ---------------------------------------------------------------- precharge and read mux
# The top 0.4 um carries the bitlines only, because the array's lowest vss rail and
# substrate taps reach into it.

rect nwell 0 0.4 $width 6.25
line vdd 0.65 0.2
rect nsubdiff 0.3 0.58 4.1 0.83
rect nsubdiffcont 0.42 0.62 3.98 0.79
li 0.32 0.62 4.08 0.79
foreach x {0.8 2.2 3.6} { mcon $x 0.705 }

# vdd down to the metal3 rail of the write driver, the only free way past the muxes
via1 2.2 0.65
via2 2.2 0.65
rect metal3 2.0 0.45 2.4 9.305

# pull-ups, one island for each column, vdd in the middle
foreach x0 {0.345 2.545} {
    set x1 [expr {$x0 + 1.51}]
    rect pdiff $x0 1.1 $x1 2.1
    vstrip pdiffc [expr {$x0 + 0.145}] 1.1 2.1
    vstrip pdiffc [expr {$x0 + 0.755}] 1.1 2.1
    vstrip pdiffc [expr {$x1 - 0.145}] 1.1 2.1
    vli [expr {$x0 + 0.755}] 0.62 2.12
    foreach x [list [expr {$x0 + 0.385}] [expr {$x1 - 0.385}]] {
        vgate pfet $x 0.15 1.1 2.1 0.13 0.55
    }
    rect poly [expr {$x0 + 0.31}] 2.415 [expr {$x1 - 0.31}] 2.685
    pcont [expr {$x0 + 0.755}] 2.55
    mcon [expr {$x0 + 0.755}] 2.55

    # equaliser under the bar
    rect pdiff $x0 2.9 $x1 3.4
    vstrip pdiffc [expr {$x0 + 0.145}] 2.9 3.4
    vstrip pdiffc [expr {$x1 - 0.145}] 2.9 3.4
    vgate pfet [expr {$x0 + 0.755}] 0.15 2.9 3.4 0.45 0.13
}
line pre_n 2.55 0.115
foreach x [list $x_bl0 $x_blb0 $x_bl1 $x_blb1] {
    stack $x 1.6
    stack $x 3.15
}

# read mux, one row for each select, gates across the row
line rsel_n0 3.6
foreach {x0 x1 xb} [list 0.2 1.04 $x_bl0 1.31 2.15 $x_blb0] {
    rect pdiff $x0 3.9 $x1 4.67
    hstrip pdiffc 4.045 $x0 $x1
    hstrip pdiffc 4.525 $x0 $x1
    stack $xb 4.045
}
hgate pfet 4.285 0.15 0.2 2.15 0.13 0.95 {0.2 1.04 1.31 2.15}
pcont 3.1 4.285
vli 3.1 3.515 4.37
mcon 3.1 3.6
mcon 0.85 4.525
via1 $x_sbl 4.525
m1 0.7 4.395 1.26 4.655
mcon 2.0 4.525
via1 $x_sblb 4.525
m1 1.855 4.395 3.46 4.655

line rsel_n1 5.0
foreach {x0 x1 xb} [list 2.25 3.09 $x_bl1 3.36 4.2 $x_blb1] {
    rect pdiff $x0 5.3 $x1 6.07
    hstrip pdiffc 5.445 $x0 $x1
    hstrip pdiffc 5.925 $x0 $x1
    stack $xb 5.445
}
hgate pfet 5.685 0.15 2.25 4.2 0.4 0.13 {2.25 3.09 3.36 4.2}
pcont 1.85 5.685
li 1.765 4.915 1.935 5.77
mcon 1.85 5.0
mcon 2.45 5.925
via1 $x_sbl 5.925
m1 0.94 5.795 2.6 6.055
mcon 3.6 5.925
via1 $x_sblb 5.925
m1 3.14 5.795 3.75 6.055

# ---------------------------------------------------------------- write mux
# Two stacks, bl0 over wbl over bl1 and blb0 over wblb over blb1, with both selects
# across both stacks and contacted between them.

line wsel0 6.45
foreach {x0 x1} {0.24 1.74 2.66 4.16} {
    rect ndiff $x0 6.7 $x1 7.95
    hstrip ndiffc 6.845 $x0 $x1
    hstrip ndiffc 7.325 $x0 $x1
    hstrip ndiffc 7.795 $x0 $x1
}
hgate nfet 7.085 0.15 0.24 4.16 0.13 0.13 {0.24 1.74 2.66 4.16}
hgate nfet 7.565 0.15 0.24 4.16 0.13 0.13 {0.24 1.74 2.66 4.16}
pcont $x_wblb 7.085
pcont $x_wblb 7.565
vli $x_wblb 6.365 7.17
mcon $x_wblb 6.45
vli $x_wblb 7.48 8.285
mcon $x_wblb 8.2
line wsel1 8.2

stack $x_bl0 6.845
via1 $x_blb0 6.845
mcon 2.85 6.845
m1 1.55 6.715 2.995 6.975
stack $x_wbl 7.325
via1 $x_wblb 7.325
mcon 2.85 7.325
m1 2.04 7.195 3.0 7.455
mcon 1.5 7.795
via1 $x_bl1 7.795
m1 1.355 7.665 2.85 7.925
stack $x_blb1 7.795

# bitlines from the top edge to their last contact
vm2 $x_bl0 0 7.005
vm2 $x_blb0 0 7.005
vm2 $x_bl1 0 7.955
vm2 $x_blb1 0 7.955
foreach {name x} [list bl0 $x_bl0 blb0 $x_blb0 bl1 $x_bl1 blb1 $x_blb1] {
    pin $name metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.3
}

# ---------------------------------------------------------------- write driver
# One stack, wbl over wblb with vss shared in the middle. The enable gates at both
# ends are joined by a poly bar on the left.

line wde 8.65 0.115
rect ndiff 0.8 8.95 2.8 11.16
hstrip ndiffc 9.095 0.8 2.8
hstrip ndiffc 10.055 0.8 2.6
hstrip ndiffc 11.005 0.8 2.8
hgate nfet 9.335 0.15 0.8 2.8 0.6 0.13
hgate nfet 10.775 0.15 0.8 2.8 0.6 0.13
hgate nfet 9.815 0.15 0.8 2.8 0.13 0.3
hgate nfet 10.295 0.15 0.8 2.8 0.13 0.3
rect poly 0.195 8.935 0.46 10.85
pcont 0.33 9.1 v
vli 0.33 8.565 9.265
mcon 0.33 8.65
mcon 0.95 9.095
via1 $x_wbl 9.095
m1 0.33 8.965 1.095 9.225
stack $x_wblb 11.005
line vss 10.055 0.115
foreach x {1.0 1.5 2.3} { mcon $x 10.055 }
vm2 $x_wbl 7.165 9.255
vm2 $x_wblb 7.165 11.165

# data inverter in its own well beside the driver, vdd from the metal3 rail
rect nwell 3.25 8.29 $width 10.175
rect pdiff 3.45 8.47 4.22 9.31
vstrip pdiffc 3.595 8.47 9.31
vstrip pdiffc 4.075 8.47 9.31
rect nsubdiff 3.435 9.585 3.705 9.995
square nsubdiffcont 3.56 9.79 0.085
vli 3.595 8.45 9.875
li 3.475 9.625 3.68 9.955
rect ndiff 3.45 10.52 4.22 10.94
vstrip ndiffc 3.595 10.52 10.94
vstrip ndiffc 4.075 10.52 10.94
vli 4.075 8.45 10.96
vgate pfet 3.835 0.15 8.47 9.31 0.13 2.04
rect pfethvt 3.76 8.47 3.91 9.31
rect nfet 3.76 10.52 3.91 10.94
pcont 3.835 11.215
rect metal3 0 8.895 $width 9.305
stack 3.595 9.1
via2 3.595 9.1
mcon 3.595 10.73
m1 3.45 10.1 3.74 10.845

# driver gates: din_n from the inverter, dq on to the inverter gate
pcont 3.075 9.815
pcont 3.075 10.295
vli 3.075 9.565 9.9
mcon 3.075 9.65
mcon 4.075 9.65
m1 2.93 9.535 4.22 9.765
vli 3.075 10.21 11.3
li 2.99 11.13 4.0 11.3
stack 3.835 11.215

# sense and data tracks on metal2; sblb moves over to the bl1 column under the write mux
vm2 $x_sbl 4.365 18.835
vm2 $x_sblb 4.365 8.27
tag sbl metal2 $x_sbl 10.6
tag sblb metal2 2.7 10.6
m2 2.57 8.13 3.43 8.27
vm2 2.7 8.13 19.255
vm2 3.835 11.055 11.345
m2 3.705 11.055 4.28 11.375
vm2 4.15 11.085 33.2
vm2 1.5 10.055 12.245
via1 1.5 10.055

# ---------------------------------------------------------------- sense amplifier
# From the top: tail, the input quad in two rows (D A B D over D B A D, so both devices
# share one centroid and each finger has a dummy on one side and the other device on
# the other), the latch NMOS, the latch PMOS and the reset row.

set dshift 0.25
line sae 11.42 0.13
via1 1.95 11.42
vm2 1.95 11.26 24.78

# tail, vss on top from the driver's rail through metal2
rect ndiff 1.2 11.85 3.2 12.62
hstrip ndiffc 11.995 1.2 3.2
hstrip ndiffc 12.475 1.2 3.2
hgate nfet 12.235 0.15 1.2 3.2 0.465 0.13
pcont 0.85 12.235 v
vli 0.85 11.335 12.4
mcon 0.85 11.42
stack 1.5 11.995
stack 3.7 11.995
vm2 3.7 11.835 25.71
rect psubdiff 3.47 11.85 4.2 12.32
rect psubdiffcont 3.59 11.91 4.08 12.08
li 1.18 11.91 4.16 12.08
vli 2.2 12.39 16.2

# input quad, fingers of 2.0/0.5
set quad {0.54 1.37 2.2 3.03 3.86}
set fingers {0.955 1.785 2.615 3.445}
foreach {d0 d1 up down} {13.17 15.17 0.44 0.13 16.15 18.15 0.13 0.44} {
    rect ndiff 0.395 $d0 4.005 $d1
    foreach x $quad { vstrip ndiffc $x $d0 $d1 }
    foreach x $fingers { vgate nfet $x 0.5 $d0 $d1 $up $down }
}
# Q1: p on the left, n on the right, dummies tied to their own drains
foreach x $fingers { pcont $x 12.895 v }
li 0.455 12.81 1.04 12.98
vli 0.54 12.81 13.2
li 3.36 12.81 3.945 12.98
vli 3.86 12.81 13.2
li 0.54 13.25 1.37 13.42
li 3.03 13.25 3.86 13.42
via1 $x_sbl 12.895
m1 0.94 12.765 1.93 13.025
mcon 1.785 12.895
via1 2.7 12.895
m1 2.47 12.765 2.86 13.025
mcon 2.615 12.895

# drains across the gap: p on the upper bar, n on the lower
vli 1.37 15.15 15.555
mcon 1.37 15.47
vli 3.86 15.385 16.17
mcon 3.86 15.47
m1 1.225 15.355 4.005 15.585
vli 3.03 15.15 15.925
mcon 3.03 15.84
vli 0.54 15.755 16.17
mcon 0.54 15.84
m1 0.395 15.725 3.175 15.955

# Q2: n on the left, p on the right
foreach x $fingers { pcont $x 18.425 v }
li 0.455 18.34 1.04 18.51
li 3.36 18.34 3.945 18.51
li 0.54 17.9 1.37 18.07
li 3.03 17.9 3.86 18.07
via1 $x_sbl 18.425
m1 0.94 18.31 2.76 18.54
mcon 2.615 18.425
vli 1.785 18.26 18.93
mcon 1.785 18.845
via1 2.7 18.845
m1 1.64 18.715 2.86 18.975

# latch NMOS, 2.0/0.3: n and p from the quad's outer drains
vli 0.54 18.13 19.22
vli 3.86 18.13 19.22
foreach {x0 x1} {0.395 1.315 3.085 4.005} {
    rect ndiff $x0 19.2 $x1 21.2
    vstrip ndiffc [expr {$x0 + 0.145}] 19.2 21.2
    vstrip ndiffc [expr {$x1 - 0.145}] 19.2 21.2
}
vgate nfet 0.855 0.3 19.2 21.2 0.13 0.4
vgate nfet 3.545 0.3 19.2 21.2 0.13 0.77

# cross-coupling: s_n on the left bar, r_n on the right bar
set d_left 21.55
set d_right 21.92
rect poly 0.705 [expr {$d_left - 0.1}] 1.645 [expr {$d_left + 0.1}]
rect poly 2.755 [expr {$d_right - 0.1}] 3.695 [expr {$d_right + 0.1}]
pcont 1.51 $d_left v
pcont 2.89 $d_right v
mcon 1.51 $d_left
mcon 3.23 $d_left
m1 1.365 [expr {$d_left - 0.115}] 3.375 [expr {$d_left + 0.115}]
mcon 1.17 $d_right
mcon 2.89 $d_right
m1 1.025 [expr {$d_right - 0.115}] 3.035 [expr {$d_right + 0.115}]
vli 1.17 21.2 22.27
vli 3.23 21.2 22.27

# latch PMOS, 1.0/0.3, vdd in the middle
rect nwell 0 21.54 $width 26.0
rect pdiff 1.025 22.25 3.375 23.25
vstrip pdiffc 1.17 22.25 23.25
vstrip pdiffc 2.2 22.25 23.25
vstrip pdiffc 3.23 22.25 23.25
vgate pfet 1.485 0.3 22.25 23.25 0.8 0.13
vgate pfet 2.915 0.3 22.25 23.25 0.43 0.13

# reset row, 0.5/0.15 on sae, with r_n and s_n stepped out to its outer strips
vli 1.17 23.2 23.57
li 1.085 23.4 1.585 23.57
vli 1.5 23.4 23.82
vli 3.23 23.2 23.57
li 2.815 23.4 3.315 23.57
vli 2.9 23.4 23.82
vli 0.54 21.2 23.82
vli 3.86 21.2 23.82
foreach {x0 x1} {0.395 1.645 2.755 4.005} {
    rect pdiff $x0 23.8 $x1 24.3
    foreach x [list [expr {$x0 + 0.145}] [expr {$x0 + 0.625}] [expr {$x1 - 0.145}]] {
        vstrip pdiffc $x 23.8 24.3
    }
    foreach x [list [expr {$x0 + 0.385}] [expr {$x1 - 0.385}]] {
        vgate pfet $x 0.15 23.8 24.3 0.13 0.42
    }
}
rect poly 0.705 24.52 3.695 24.72
pcont 1.85 24.62 v
mcon 1.85 24.62
via1 1.95 24.62

# vdd rail with its well tap, and the strap up to the metal3 rail
rail 25.1 0.13
vli 1.02 24.28 25.185
vli 3.38 24.28 25.185
vli 2.2 23.27 25.185
foreach x {1.02 2.2 3.38} { mcon $x 25.1 }
rect nsubdiff 1.75 24.9 2.65 25.31
rect nsubdiffcont 1.87 25.02 2.53 25.19
li 1.79 25.0 2.61 25.19
via1 3.3 25.1
vm2 3.3 8.96 25.26
m2 3.17 8.96 3.78 9.24

# ---------------------------------------------------------------- output latch
# Devices in stacks with their gates across: PMOS on the left in the well that comes
# down from the sense amplifier, NMOS on the right. From the top: the input inverters,
# the NOR gate of q, the NOR gate of qb and the output buffer.

set dshift 26.7
vli 1.5 -2.63 -0.315
mcon 1.5 -0.4
m1 1.355 -0.515 3.445 -0.285
mcon 3.3 -0.4
vli 3.3 -0.485 1.065
vli 2.9 -2.63 0.55
rect nwell 0 -0.45 1.78 5.81

# supplies: vdd on metal1 down the left, vss down the right and along the bottom
m1 0.15 -1.48 0.45 5.59
via1 3.7 -0.9
m1 3.54 -1.03 4.3 -0.77
m1 4.05 -1.03 4.3 6.3
rail 6.165 0.135
rect psubdiff 0.3 6.0 4.0 6.3
rect psubdiffcont 0.42 6.065 3.88 6.235
li 0.34 6.065 3.96 6.235
foreach x {0.8 1.5 2.5 3.2 3.6} { mcon $x 6.15 }

# input inverters: set and reset
rect pdiff 1.18 0 1.6 1.25
rect ndiff 2.2 0 2.62 1.25
foreach d {0.145 0.625 1.095} {
    hstrip pdiffc $d 1.18 1.6
    hstrip ndiffc $d 2.2 2.62
}
hgate pfethvt 0.385 0.15 1.18 2.62 0.13 0.415 {1.18 1.6}
rect nfet 2.2 0.31 2.62 0.46
pcont 2.9 0.385 v
hgate pfethvt 0.865 0.15 1.18 2.62 0.13 0.815 {1.18 1.6}
rect nfet 2.2 0.79 2.62 0.94
pcont 3.3 0.9 v
mcon 1.39 0.145
mcon 2.41 0.145
m1 1.245 0.03 3.91 0.26
via1 3.75 0.145
mcon 1.39 1.095
mcon 2.41 1.095
mcon 2.9 1.095
m1 1.245 0.98 3.045 1.21
vli 2.9 1.01 2.15
li 0.2 0.54 1.2 0.71
mcon 0.3 0.625
mcon 2.41 0.625
m1 2.265 0.51 4.3 0.74

# q = nor(reset, qb)
rect pdiff 0.76 1.6 1.6 2.88
rect ndiff 2.2 1.6 2.62 2.88
hstrip pdiffc 1.745 0.76 1.6
hstrip pdiffc 2.725 0.76 1.6
hstrip ndiffc 1.745 2.2 2.62
hstrip ndiffc 2.24 2.2 2.62
hstrip ndiffc 2.725 2.2 2.62
hgate pfet 1.985 0.15 0.76 2.62 0.13 0.415 {0.76 1.6}
rect nfet 2.2 1.91 2.62 2.06
pcont 2.9 1.985 v
hgate pfethvt 2.495 0.15 0.76 2.62 0.13 0.815 {0.76 1.6}
rect nfet 2.2 2.42 2.62 2.57
pcont 3.3 2.495 v
li 0.2 1.66 0.8 1.83
mcon 0.3 1.745
vli 1.9 1.66 2.81
li 1.815 1.66 2.18 1.83
li 1.62 2.64 2.18 2.81
mcon 2.41 2.725
m1 2.265 2.61 3.045 2.84
mcon 2.9 2.725
vli 2.9 2.64 4.29
mcon 2.41 2.24
m1 2.265 2.125 4.3 2.355

# qb = nor(set, q)
rect pdiff 0.76 3.23 1.6 4.51
rect ndiff 2.2 3.23 2.62 4.51
hstrip pdiffc 3.375 0.76 1.6
hstrip pdiffc 4.355 0.76 1.6
hstrip ndiffc 3.375 2.2 2.62
hstrip ndiffc 3.87 2.2 2.62
hstrip ndiffc 4.355 2.2 2.62
hgate pfet 3.615 0.15 0.76 2.62 0.13 1.265 {0.76 1.6}
rect nfet 2.2 3.54 2.62 3.69
pcont 3.75 3.615 v
hgate pfethvt 4.125 0.15 0.76 2.62 0.13 0.415 {0.76 1.6}
rect nfet 2.2 4.05 2.62 4.2
pcont 2.9 4.125 v
li 0.2 3.29 0.8 3.46
mcon 0.3 3.375
vli 1.9 3.29 4.44
li 1.815 3.29 2.18 3.46
li 1.62 4.27 2.18 4.44
mcon 2.41 3.375
m1 2.265 3.26 3.445 3.49
mcon 3.3 3.375
vli 3.3 2.33 5.41
vli 3.75 3.365 3.78
mcon 3.75 3.45
via1 3.75 3.45
vm2 3.75 0.145 3.45
mcon 2.41 3.87
m1 2.265 3.755 4.3 3.985

# output buffer
rect pdiff 0.34 4.86 1.6 5.63
rect ndiff 2.2 4.86 2.84 5.63
foreach d {5.015 5.475} {
    hstrip pdiffc $d 0.34 1.6
    hstrip ndiffc $d 2.2 2.84
}
hgate pfethvt 5.245 0.15 0.34 2.84 0.13 0.595 {0.34 1.6}
rect nfet 2.2 5.17 2.84 5.32
pcont 3.3 5.245 v
mcon 1.2 5.015
mcon 2.5 5.015
m1 1.055 4.9 2.645 5.13
via1 2.0 5.015
vm2 2.0 4.855 6.5
mcon 0.405 5.475
mcon 2.52 5.475
m1 2.375 5.36 4.3 5.59
tag xol_q locali 1.9 2.2
tag xol_qb locali 1.9 3.8
pin dout metal2 1.87 6.2 2.13 6.5
pin dq metal2 4.02 6.2 4.28 6.5

# ---------------------------------------------------------------- paint
# The implants of the bottom tap reach 0.125 um past it, so dq and dout run on
# 0.2 um to the bottom edge and the tile ends below the implants.
set bottom 0
foreach shape $shapes { set bottom [expr {max($bottom, [lindex $shape 4])}] }
foreach shape $shapes {
    lassign $shape layer x0 d0 x1 d1
    if {$x0 == $x1 || $d0 == $d1} { continue }
    box values [grid $x0] [grid [expr {$bottom - $d1}]] [grid $x1] [grid [expr {$bottom - $d0}]]
    paint $layer
}
foreach item $labels {
    lassign $item name layer x0 d0 x1 d1 port
    box values [grid $x0] [grid [expr {$bottom - $d1}]] [grid $x1] [grid [expr {$bottom - $d0}]]
    label $name c $layer
    if {$port} { port make }
}

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
