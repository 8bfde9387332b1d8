# array: 16 rows of 16 bit cells by abutment, with the word-line column on the left
# and the rail straps on the right

set output build/layout/array.gds

drc off
units internal
snap internal
gds read build/layout/bitcell.gds
load array

proc grid {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Cell geometry from layout/bitcell.tcl. The word-line strap lies 1.89 to 2.21 um
# above the base of a cell drawn upright.
set cell_width 2.2
set pitch 3.2
set rows 16
set columns 16
set x_bl 0.49
set x_blb 1.71
set wl_low 1.89
set wl_high 2.21
set rail 0.14

# floor plan: the word-line column, the cells, the strap column
set x_cells 1.0
set x_straps [expr {$x_cells + $columns * $cell_width}]
set width [expr {$x_straps + 1.0}]
set height [expr {$rows * $pitch}]
set x_jog 0.5
set x_vss [expr {$x_straps + 0.3}]
set x_vdd [expr {$x_straps + 0.7}]

# Odd rows are mirrored about their own middle, so they share a rail with each
# neighbour. The mirrored cell is placed by its top left corner.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x_cells + $column * $cell_width}]
        box values [grid $x] [grid $y] [grid $x] [grid $y]
        if {$row % 2 == 0} {
            getcell bitcell 0 child 0 0 parent [grid $x] [grid $y]
        } else {
            getcell bitcell v child 0 [grid $pitch] parent [grid $x] [grid $y]
        }
        identify r${row}c${column}
    }
}

# word lines: every strap onto a met2 pin at the left edge, 1.89 to 2.21 um above
# its row's base. A mirrored row's strap lies 0.9 um lower and jogs up on met2.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch}]
    if {$row % 2 == 0} {
        set strap_low [expr {$y + $wl_low}]
        set strap_high [expr {$y + $wl_high}]
    } else {
        set strap_low [expr {$y + $pitch - $wl_high}]
        set strap_high [expr {$y + $pitch - $wl_low}]
    }
    set y_via [expr {($strap_low + $strap_high) / 2.0}]
    rect metal1 [expr {$x_jog - 0.16}] $strap_low $x_cells $strap_high
    via1 $x_jog $y_via
    rect metal2 [expr {$x_jog - 0.13}] [expr {min($y_via, $y + $wl_low)}] [expr {$x_jog + 0.13}] [expr {max($y_via, $y + $wl_high)}]
    rect metal2 0 [expr {$y + $wl_low}] [expr {$x_jog + 0.13}] [expr {$y + $wl_high}]
    pin wl$row metal2 0 [expr {$y + $wl_low}] 0.3 [expr {$y + $wl_high}]
}

# rails: every vss and vdd rail out to its met2 strap on the right
for {set k 0} {$k <= $rows} {incr k} {
    set y [expr {$k * $pitch}]
    rect metal1 $x_straps [expr {$y - $rail}] [expr {$width - 0.1}] [expr {$y + $rail}]
    via1 [expr {$k % 2 == 0 ? $x_vss : $x_vdd}] $y
}
foreach x [list $x_vss $x_vdd] {
    rect metal2 [expr {$x - 0.13}] -0.16 [expr {$x + 0.13}] [expr {$height + 0.16}]
}
pin vss metal2 [expr {$x_vss - 0.13}] [expr {$height - 0.3}] [expr {$x_vss + 0.13}] $height
pin vdd metal2 [expr {$x_vdd - 0.13}] [expr {$height - 0.3}] [expr {$x_vdd + 0.13}] $height

# bitline pins at the bottom edge
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$x_cells + $column * $cell_width}]
    pin bl$column metal2 [expr {$x + $x_bl - 0.13}] 0 [expr {$x + $x_bl + 0.13}] 0.3
    pin blb$column metal2 [expr {$x + $x_blb - 0.13}] 0 [expr {$x + $x_blb + 0.13}] 0.3
}

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
