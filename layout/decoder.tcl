# decoder: header, predecoders A and B and the sixteen row gates, from the kit's generators

set output build/layout/decoder.gds

drc off
units internal
snap internal
load decoder

# coordinates in um from the lower left corner, on Magic's 5 nm grid
proc grid {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

# One generated cell for each parameter set, placed with its channel centred on (x, y).
set made [dict create]
proc place {name device x y args} {
    global made
    set key [list $device {*}$args]
    if {![dict exists $made $key]} {
        dict set made $key [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    # With a gate contact on one end only, the generator centres the whole device and
    # not its channel, which moves the channel 0.155 um (nfet) or 0.18 um (pfet) towards
    # the missing contact, so shift it back to (x, y).
    set contacts [dict merge {topc 1 botc 1} [dict filter $args key topc botc]]
    set offset [expr {[string match pfet* $device] ? 0.18 : 0.155}]
    set y [expr {$y + ([dict get $contacts topc] - [dict get $contacts botc]) * $offset}]
    getcell [dict get $made $key] 0 child 0 0 parent [grid $x] [grid $y]
    identify $name
}

proc strip {x nf j} { return [expr {$x + ($j - $nf / 2.0) * 0.48}] }
proc finger {x nf i} { return [expr {$x + ($i - ($nf - 1) / 2.0) * 0.48}] }
proc gate_reach {device w} { return [expr {$w / 2.0 + ([string match pfet* $device] ? 0.32 : 0.275)}] }

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# A gate contact reached only through li keeps 0.067 um² of metal1 (under the 0.083
# minimum), so it is widened sideways.
proc widen {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
}

proc horizontal {layer x0 x1 y {half 0.13}} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

proc vertical {layer x y0 y1 {half 0.13}} {
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make
}

proc probe {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# floor plan
set width 12.2
set pitch 3.2
set rows 16
set y_rows 83.05
set y_top [expr {$y_rows + $rows * $pitch}]

# metal2 tracks on the left, one net each between the heights where it is used
proc track {t} { return [expr {0.4 + 0.42 * $t}] }
set segments {}
proc segment {t y0 y1 net} {
    global segments
    lappend segments [list $t $y0 $y1 $net]
}

# vss strap on metal2 beside the tracks, vdd_dec straps on metal1 on the right
set x_vss 4.75
set x0 5.45
set x_vdd_dec [expr {$x0 + 5.55}]
set x_vdd_dec_rows 9.8
rect metal2 [expr {$x_vss - 0.2}] 0 [expr {$x_vss + 0.2}] [expr {$y_top - 0.2}]

# ---------------------------------------------------------------- predecoder stages

# Stage frame, from its base: vss rail, nfets on columns 1 um apart, four metal1
# levels for the inputs and the output, pfets, vdd_dec rail.
set levels {2.93 3.39 3.85 4.31}
set n_pad 2.475
set p_pad 4.72
proc level {base k} {
    global levels
    return [expr {$base + [lindex $levels $k]}]
}
# the inverter's pfet is centred 0.56 um further out, so that its well clears the
# nfet's diffusion
proc column {c} {
    global x0
    return [expr {$x0 + $c + ($c == 4 ? 0.56 : 0.0)}]
}

proc rails {base top_rail x_end_vss x_end_nwell} {
    global x_vss x0 x_vdd_dec
    # vss rail over its p+ tap
    set y [expr {$base + 0.15}]
    horizontal metal1 [expr {$x_vss - 0.2}] $x_end_vss $y 0.15
    rect psubdiff [expr {$x0 - 0.5}] [expr {$y - 0.205}] $x_end_vss [expr {$y + 0.205}]
    rect psubdiffcont [expr {$x0 - 0.38}] [expr {$y - 0.085}] [expr {$x_end_vss - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x0 - 0.46}] [expr {$y - 0.085}] [expr {$x_end_vss - 0.04}] [expr {$y + 0.085}]
    for {set x [expr {$x0 - 0.3}]} {$x < $x_end_vss - 0.2} {set x [expr {$x + 0.8}]} {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    via1 $x_vss $y

    # vdd_dec rail over its n+ tap, joined to the strap
    set y [expr {$base + $top_rail}]
    horizontal metal1 [expr {$x0 - 0.5}] [expr {$x_vdd_dec + 0.2}] $y 0.15
    rect nsubdiff [expr {$x0 - 0.45}] [expr {$y - 0.205}] $x_end_nwell [expr {$y + 0.205}]
    rect nsubdiffcont [expr {$x0 - 0.33}] [expr {$y - 0.085}] [expr {$x_end_nwell - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x0 - 0.41}] [expr {$y - 0.085}] [expr {$x_end_nwell - 0.04}] [expr {$y + 0.085}]
    for {set x [expr {$x0 - 0.25}]} {$x < $x_end_nwell - 0.2} {set x [expr {$x + 0.8}]} {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    rect nwell [expr {$x0 - 0.65}] [expr {$base + 4.45}] [expr {$x_end_nwell + 0.2}] [expr {$y + 0.4}]
}

# li from an nfet's top gate contact up to the pfet's bottom one
proc riser {c base top} {
    global n_pad
    set x [column $c]
    rect locali [expr {$x - 0.085}] [expr {$base + $n_pad}] [expr {$x + 0.085}] $top
    widen $x [expr {$base + $n_pad}]
}

# input from track t onto the riser of column c, on level k
proc tap {t c base k} {
    set x [column $c]
    set y [level $base $k]
    via1 [track $t] $y
    horizontal metal1 [track $t] [expr {$x + 0.145}] $y
    mcon $x $y
}

# Inverter pair of a predecoder: row bit in on level 0 and 2, complement out on 1 and 3.
proc inverters {label base in0 out0 in1 out1} {
    global n_pad p_pad
    set y_n [expr {$base + $n_pad - [gate_reach nfet 0.5]}]
    set y_p [expr {$base + $p_pad + [gate_reach pfet 1]}]
    foreach c {0 2} in [list $in0 $in1] out [list $out0 $out1] k {0 2} {
        set x [column $c]
        place ${label}_n$c nfet_01v8 $x $y_n w 0.5 l 0.15 nf 1 guard 0 botc 0
        place ${label}_p$c pfet_01v8 $x $y_p w 1 l 0.15 nf 1 guard 0 topc 0
        riser $c $base [expr {$base + $p_pad}]
        widen $x [expr {$base + $p_pad}]
        tap $in $c $base $k

        # supplies on the left strips, output on the right ones
        vertical metal1 [expr {$x - 0.22}] [expr {$base + 0.15}] $y_n 0.115
        vertical metal1 [expr {$x - 0.22}] $y_p [expr {$base + 6.55}] 0.115
        set x_out [expr {$x + 0.22}]
        via1 $x_out $y_n
        via1 $x_out $y_p
        vertical metal2 $x_out $y_n $y_p
        set y_out [level $base [expr {$k + 1}]]
        via1 $x_out $y_out
        via1 [track $out] $y_out
        horizontal metal1 [track $out] $x_out $y_out
    }
    rails $base 6.55 [expr {[column 2] + 0.6}] [expr {[column 2] + 0.6}]
}

# One output of a predecoder: NAND3 on columns 0 to 2 and the inverter on column 3
# (nfet) and column 4 (pfet, two fingers). en comes in on level 0, or from vdd_dec for tied,
# a1 on level 1, a0 on level 2, and the output leaves on level 3.
proc stage {label base en a1 a0 out} {
    global n_pad p_pad x_vdd_dec
    set y_n [expr {$base + $n_pad - [gate_reach nfet 1.5]}]
    set y_p [expr {$base + $p_pad + [gate_reach pfet 0.5]}]
    set y_inverter [expr {$y_p - [gate_reach pfet 3]}]

    foreach c {0 1 2 3} { place ${label}_n$c nfet_01v8 [column $c] $y_n w 1.5 l 0.15 nf 1 guard 0 botc 0 }
    foreach c {0 1 2} { place ${label}_p$c pfet_01v8 [column $c] $y_p w 0.5 l 0.15 nf 1 guard 0 topc 0 }
    place ${label}_p4 pfet_01v8 [column 4] $y_inverter w 3 l 0.15 nf 2 guard 0

    foreach c {0 1 2} {
        riser $c $base [expr {$base + $p_pad}]
        widen [column $c] [expr {$base + $p_pad}]
    }
    riser 3 $base [level $base 2]

    # inputs
    if {$en eq "tied"} {
        # predecoder B's enable: vdd_dec on metal2 from the strap, on the one level
        # that no other metal2 of the stage crosses
        set y [level $base 0]
        mcon [column 0] $y
        horizontal metal1 [column 0] [expr {[column 0] + 0.3}] $y
        via1 [expr {[column 0] + 0.3}] $y
        horizontal metal2 [expr {[column 0] + 0.3}] $x_vdd_dec $y
        via1 $x_vdd_dec $y
    } else {
        tap $en 0 $base 0
    }
    tap $a1 1 $base 1
    tap $a0 2 $base 2

    # series stack: s1 and s2 bridges, vss from the last nfet and the inverter's nfet
    foreach c {0 1} {
        horizontal metal1 [expr {[column $c] + 0.22}] [expr {[column $c] + 0.78}] $y_n 0.15
    }
    foreach x [list [expr {[column 2] + 0.22}] [expr {[column 3] - 0.22}]] {
        vertical metal1 $x [expr {$base + 0.15}] $y_n 0.115
    }

    # nand output on metal2: the first nfet's drain up to the pfets' drains, over to the
    # inverter's gates on column 3 and on the right finger of column 4
    set x_gate [expr {[column 4] + 0.24}]
    set x [expr {[column 0] - 0.22}]
    via1 $x $y_n
    vertical metal2 $x $y_n $y_p
    foreach c {0 1 2} { via1 [expr {[column $c] - 0.22}] $y_p }
    horizontal metal2 $x [expr {$x_gate + 0.13}] $y_p
    set x_drop [expr {[column 2] + 0.6}]
    set y [level $base 2]
    vertical metal2 $x_drop $y $y_p
    via1 $x_drop $y
    horizontal metal1 $x_drop [column 3] $y
    mcon [column 3] $y
    via1 $x_gate $y_p

    # pfet sources up to the rail
    foreach c {0 1 2} {
        vertical metal1 [expr {[column $c] + 0.22}] $y_p [expr {$base + 6.05}] 0.115
    }

    # The generator puts the left finger's gate contact at the bottom and the right one's
    # at the top (no room for a row of contacts at l = 0.15). A poly bar under the
    # diffusion joins the two gates, and the unused bottom contact is widened.
    set x_left [expr {[column 4] - 0.24}]
    set y_bar [expr {$y_inverter - [gate_reach pfet 3]}]
    rect poly [expr {$x_left - 0.165}] [expr {$y_bar - 0.085}] [expr {$x_gate + 0.075}] [expr {$y_inverter - 1.6}]
    widen $x_left $y_bar

    # inverter: outer strips are the output, the middle strip is vdd_dec. The nfet's drain
    # is bridged to the left strip under its gate contact, the output leaves on level 3
    # and metal2 joins the right strip there.
    set x_drain [expr {[column 4] - 0.48}]
    rect metal1 [expr {[column 3] + 0.105}] [expr {$y_inverter - 1.5}] [expr {$x_drain + 0.115}] [expr {$y_inverter - 1.27}]
    set y [level $base 3]
    via1 [track $out] $y
    horizontal metal1 [track $out] $x_drain $y
    via1 $x_drain $y
    via1 [expr {[column 4] + 0.48}] $y
    horizontal metal2 $x_drain [expr {[column 4] + 0.48}] $y
    via1 [column 4] $y_inverter
    via1 $x_vdd_dec $y_inverter
    horizontal metal2 [column 4] $x_vdd_dec $y_inverter

    rails $base 6.05 [expr {[column 3] + 0.4}] [expr {[column 4] + 0.45}]
    rect nwell [expr {[column 4] - 0.805}] [expr {$y_inverter - 1.68}] [expr {[column 4] + 0.805}] [expr {$base + 6.45}]
}

# ---------------------------------------------------------------- header

# pfet_01v8_hvt, 4 fingers of 3 um in its own vdd well. Drains to the vdd_dec strap on
# the upper bar, sources to the vdd pin on the lower bar.
set x_header 7.6
set y_header 2.6
place header pfet_01v8_hvt $x_header $y_header w 3 l 0.15 nf 4 guard 0
set reach [gate_reach pfet 3]
set x_link [expr {[strip $x_header 4 0] - 0.42}]
rect metal1 [expr {$x_link - 0.115}] [expr {$y_header + $reach - 0.115}] [expr {[finger $x_header 4 3] + 0.145}] [expr {$y_header + $reach + 0.115}]
rect metal1 [expr {$x_link - 0.115}] [expr {$y_header - $reach - 0.115}] [expr {[finger $x_header 4 2] + 0.145}] [expr {$y_header - $reach + 0.115}]
rect metal1 [expr {$x_link - 0.115}] [expr {$y_header - $reach - 0.115}] [expr {$x_link + 0.115}] [expr {$y_header + $reach + 0.115}]
via1 $x_link $y_header
vertical metal2 $x_link 0 $y_header

set x_vdd [expr {$x_header + 1.6}]
for {set j 0} {$j <= 4} {incr j} {
    via1 [strip $x_header 4 $j] [expr {$y_header + ($j % 2 ? 1.0 : -1.0)}]
}
horizontal metal2 [expr {[strip $x_header 4 1] - 0.13}] [expr {$x_vdd_dec + 0.13}] [expr {$y_header + 1.0}]
horizontal metal2 [expr {[strip $x_header 4 0] - 0.13}] [expr {$x_vdd + 0.13}] [expr {$y_header - 1.0}]
via1 $x_vdd_dec [expr {$y_header + 1.0}]
vertical metal2 $x_vdd 0 [expr {$y_header - 1.0}]

# well tap on the vdd bar
rect nsubdiff [expr {$x_vdd - 0.205}] [expr {$y_header - 1.5}] [expr {$x_vdd + 0.205}] [expr {$y_header + 0.5}]
rect nsubdiffcont [expr {$x_vdd - 0.085}] [expr {$y_header - 1.38}] [expr {$x_vdd + 0.085}] [expr {$y_header + 0.38}]
vertical locali $x_vdd [expr {$y_header - 1.46}] [expr {$y_header + 0.46}] 0.085
mcon $x_vdd [expr {$y_header - 1.0}]
via1 $x_vdd [expr {$y_header - 1.0}]
rect nwell [expr {$x_header - 1.4}] [expr {$y_header - 2.0}] [expr {$x_vdd + 0.4}] [expr {$y_header + 2.0}]

# ---------------------------------------------------------------- predecoders

# Predecoder A (row0, row1, wle) sits below B (row2, row3). Each stage's output takes
# over the track of an input that no stage above needs, so the rows find pb0, pb1,
# pa0, pa1, pb3, pa3, pa2 and pb2 on tracks 0, 1, 3, 4, 6, 7, 8 and 9.
set y_a 5.2
set inverter_height 7.4
set stage_height 6.9

# Stages go up from output 3 to output 0, so a1 is last needed at output 2 and a0 at
# output 1, and outputs 1 and 0 reuse those tracks.
proc predecoder {label base en a0 a1 a0_n a1_n outputs} {
    global inverter_height stage_height
    inverters ${label}_inverters $base $a0 $a0_n $a1 $a1_n
    set y [expr {$base + $inverter_height}]
    foreach k {3 2 1 0} {
        set a1x [expr {$k & 2 ? $a1 : $a1_n}]
        set a0x [expr {$k & 1 ? $a0 : $a0_n}]
        stage ${label}_stage$k $y $en $a1x $a0x [lindex $outputs $k]
        set y [expr {$y + $stage_height}]
    }
    return $y
}

set y_b [predecoder predecode_a $y_a 2 3 4 5 6 {3 4 8 7}]
set y_b_top [predecoder predecode_b $y_b tied 0 1 2 5 {0 1 9 6}]

# stage k taps its inputs at these heights
proc stage_level {base k level} {
    global inverter_height stage_height
    return [expr {$base + $inverter_height + (3 - $k) * $stage_height + [lindex $::levels $level]}]
}
proc inverter_level {base level} {
    return [expr {$base + [lindex $::levels $level]}]
}

# inputs from the bottom edge
segment 0 0 [stage_level $y_b 1 2] row2
segment 1 0 [stage_level $y_b 2 1] row3
segment 2 0 [stage_level $y_a 0 0] wle
segment 3 0 [stage_level $y_a 1 2] row0
segment 4 0 [stage_level $y_a 2 1] row1

# complements
segment 5 [inverter_level $y_a 1] [stage_level $y_a 0 2] row0_n
segment 6 [inverter_level $y_a 3] [stage_level $y_a 0 1] row1_n
segment 2 [inverter_level $y_b 1] [stage_level $y_b 0 2] row2_n
segment 5 [inverter_level $y_b 3] [stage_level $y_b 0 1] row3_n

# predecoded lines, up to the last row that taps them
set y_last_a [expr {$y_rows + 15.5 * $pitch + 1.275}]
set y_last_b [expr {$y_rows + 3.5 * $pitch - 1.275}]
foreach k {0 1 2 3} t {3 4 8 7} {
    segment $t [stage_level $y_a $k 3] [expr {$y_last_a - (3 - $k) * $pitch}] pa$k
}
foreach k {0 1 2 3} t {0 1 9 6} {
    segment $t [stage_level $y_b $k 3] [expr {$y_last_b + $k * 4 * $pitch}] pb$k
}

foreach item $segments {
    lassign $item t y0 y1 net
    set x [track $t]
    vertical metal2 $x [expr {max($y0 - 0.16, 0)}] [expr {$y1 + 0.16}]
    if {[string match p* $net]} {
        probe $net metal2 $x [expr {$y1 - 0.5}]
    } elseif {$y0 == 0} {
        pin $net metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.3
    }
}

# vdd_dec strap from the header's drain bar to the top of predecoder B, then over to
# the rows' strap
set y_join [expr {$y_b_top + 1.0}]
vertical metal1 $x_vdd_dec [expr {$y_header + 0.8}] [expr {$y_join + 0.2}] 0.2
horizontal metal1 [expr {$x_vdd_dec_rows - 0.2}] [expr {$x_vdd_dec + 0.2}] $y_join 0.2
vertical metal1 $x_vdd_dec_rows [expr {$y_join - 0.2}] [expr {$y_top - 0.2}] 0.2

# ---------------------------------------------------------------- row gates

# NAND2, each device contacted on one end, b at the bottom and a at the top. The pfets
# sit 0.455 um higher so that pa's contact lines up with na's.
set x_nb 5.65
set x_na [expr {$x_nb + 1.0}]
set x_pa 7.95
set x_pb [expr {$x_pa + 1.0}]
set x_jog 10.25
set raise 0.455

rect psubdiff [expr {$x_vss - 0.205}] [expr {$y_rows + 0.2}] [expr {$x_vss + 0.205}] [expr {$y_top - 0.2}]
rect psubdiffcont [expr {$x_vss - 0.085}] [expr {$y_rows + 0.3}] [expr {$x_vss + 0.085}] [expr {$y_top - 0.3}]
vertical locali $x_vss [expr {$y_rows + 0.22}] [expr {$y_top - 0.22}] 0.085
rect nsubdiff [expr {$x_vdd_dec_rows - 0.205}] [expr {$y_rows + 0.2}] [expr {$x_vdd_dec_rows + 0.205}] [expr {$y_top - 0.2}]
rect nsubdiffcont [expr {$x_vdd_dec_rows - 0.085}] [expr {$y_rows + 0.3}] [expr {$x_vdd_dec_rows + 0.085}] [expr {$y_top - 0.3}]
vertical locali $x_vdd_dec_rows [expr {$y_rows + 0.22}] [expr {$y_top - 0.22}] 0.085
rect nwell [expr {$x_pa - 0.55}] $y_rows [expr {$x_vdd_dec_rows + 0.4}] $y_top

set pa_tracks {3 4 8 7}
set pb_tracks {0 1 9 6}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$y_rows + $pitch / 2.0 + $row * $pitch}]
    set y_p [expr {$y + $raise}]

    place gate${row}_nb nfet_01v8 $x_nb $y w 2 l 0.15 nf 1 guard 0 topc 0
    place gate${row}_na nfet_01v8 $x_na $y w 2 l 0.15 nf 1 guard 0 botc 0
    place gate${row}_pa pfet_01v8 $x_pa $y_p w 1 l 0.15 nf 1 guard 0 botc 0
    place gate${row}_pb pfet_01v8 $x_pb $y_p w 1 l 0.15 nf 1 guard 0 topc 0

    # a on the top contacts, b on the bottom ones
    set y_top_contact [expr {$y + [gate_reach nfet 2]}]
    set t [lindex $pa_tracks [expr {$row % 4}]]
    via1 [track $t] $y_top_contact
    horizontal metal1 [track $t] [expr {$x_pa + 0.145}] $y_top_contact 0.115
    set y_bottom_contact [expr {$y - [gate_reach nfet 2]}]
    set t [lindex $pb_tracks [expr {$row / 4}]]
    via1 [track $t] $y_bottom_contact
    horizontal metal1 [track $t] $x_pb $y_bottom_contact 0.115
    vertical metal1 $x_pb $y_bottom_contact [expr {$y_p - [gate_reach pfet 1]}] 0.115

    # mid between the nfets
    horizontal metal1 [expr {$x_nb + 0.22}] [expr {$x_na - 0.22}] $y 0.15

    # vss to the tap and the strap
    horizontal metal1 [expr {$x_vss - 0.16}] [expr {$x_nb - 0.22}] $y 0.15
    mcon $x_vss $y
    via1 $x_vss $y

    # vdd_dec: pb's source straight to the strap, pa's over metal2
    horizontal metal1 [expr {$x_pb + 0.22}] $x_vdd_dec_rows $y_p 0.15
    mcon $x_vdd_dec_rows $y_p
    set y_supply [expr {$y + 0.16}]
    via1 [expr {$x_pa - 0.22}] $y_supply
    via1 $x_vdd_dec_rows $y_supply
    horizontal metal2 [expr {$x_pa - 0.22}] $x_vdd_dec_rows $y_supply 0.16

    # dec_n from na's drain and the shared pfet drain, up to the pin height at the right
    set y_out [expr {$y + 0.76}]
    via1 [expr {$x_na + 0.22}] $y_out
    via1 [expr {$x_pa + 0.22}] $y_out
    via1 [expr {$x_pb - 0.22}] $y_out
    horizontal metal2 [expr {$x_na + 0.22}] [expr {$x_jog + 0.15}] $y_out 0.16
    rect metal2 [expr {$x_jog - 0.15}] [expr {$y_out - 0.16}] [expr {$x_jog + 0.15}] [expr {$y + 1.48}]
    rect metal2 [expr {$x_jog - 0.15}] [expr {$y + 1.11}] $width [expr {$y + 1.48}]
    pin dec_n$row metal2 [expr {$width - 0.3}] [expr {$y + 1.11}] $width [expr {$y + 1.48}]
}

# supplies and inner nets
pin vss metal2 [expr {$x_vss - 0.2}] 0 [expr {$x_vss + 0.2}] 0.3
pin vdd metal2 [expr {$x_vdd - 0.13}] 0 [expr {$x_vdd + 0.13}] 0.3
pin dec_sleep metal2 [expr {$x_link - 0.13}] 0 [expr {$x_link + 0.13}] 0.3
probe vdd_dec metal1 $x_vdd_dec_rows [expr {$y_top - 1.0}]

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
