# column: eight column slices abutted in a row, slice b under columns 2b and 2b+1

set output build/layout/column.gds

drc off
units internal
snap internal
gds read build/layout/column_slice.gds
load column

proc grid {value} { return [expr {int(round($value * 200.0))}] }

proc pin {name layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make
}

# Slice geometry from layout/column_slice.tcl, y from the bottom edge. Each line is
# labelled on the first slice, where it meets the row's left edge.
set slice_width 4.4
set height 33.2
set slices 8
set bitlines {bl 0.49 blb 1.71}
set lines {vdd 0.65 0.2 pre_n 2.55 0.115 rsel_n0 3.6 0.1 rsel_n1 5.0 0.1 wsel0 6.45 0.1
    wsel1 8.2 0.1 wde 8.65 0.115 vss 10.055 0.115 sae 11.67 0.13}

for {set slice 0} {$slice < $slices} {incr slice} {
    set x [expr {$slice * $slice_width}]
    box values [grid $x] 0 [grid $x] 0
    getcell column_slice 0 child 0 0 parent [grid $x] 0
    identify xslice$slice
}

for {set slice 0} {$slice < $slices} {incr slice} {
    set x [expr {$slice * $slice_width}]
    foreach column {0 1} {
        set c [expr {2 * $slice + $column}]
        foreach {name offset} $bitlines {
            set xb [expr {$x + $offset + 2.2 * $column}]
            pin $name$c metal2 [expr {$xb - 0.13}] [expr {$height - 0.3}] [expr {$xb + 0.13}] $height
        }
    }
    pin dq$slice metal2 [expr {$x + 4.02}] 0 [expr {$x + 4.28}] 0.3
    pin dout$slice metal2 [expr {$x + 1.87}] 0 [expr {$x + 2.13}] 0.3
}
foreach {name d half} $lines {
    set y [expr {$height - $d}]
    pin $name metal1 0 [expr {$y - $half}] 0.3 [expr {$y + $half}]
}

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
