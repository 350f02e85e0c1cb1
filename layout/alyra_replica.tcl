# =============================================================================
# alyra_replica.tcl    replica row and replica column of the array core
# =============================================================================
# Run from the project root; the cells are written to build/layout. The
# replica column is drawn in the bit column's frame and stands left of column
# 0. The replica row has its origin at its first cell's lower left corner and
# is placed at (6.00, 64.10) in the replica column's frame, so that its rwl
# and wl bands meet the replica column's rwl_replica and vss bands on the
# column's right edge, beside the weak stack.

set here [file dirname [file normalize [info script]]]
set out [file normalize build/layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain alyra_dummy_row.mag alyra_dummy_column.mag alyra_replica_row.mag alyra_replica_column.mag] {
    file delete $old
}
source [file join $here alyra_draw.tcl]

set w $cell_w
set h $cell_h
set top [expr {16 * $h}]
set columns 12
set row_origin 64.10

draw_cell alyra_dummy_row row
gds write alyra_dummy_row
draw_cell alyra_dummy_column column
gds write alyra_dummy_column

# -----------------------------------------------------------------------------
# Replica column: dummy cells on the real rows
# -----------------------------------------------------------------------------

load alyra_replica_column

cell_rows alyra_dummy_column $h

# -----------------------------------------------------------------------------
# Replica column: rbl precharge, as in the column
# -----------------------------------------------------------------------------

rbl_precharge $top $w

# -----------------------------------------------------------------------------
# Replica column: sense inverter and done buffer
# -----------------------------------------------------------------------------

# sense inverter: rbl to sensed_b, as the column's rbl inverter
set yrow [expr {$top + 2.15}]
lassign [inverter $yrow 2.775 -1 0.15 0.30 1.80] xp yp ynext ysensed_b
band $yp [expr {$xp - 0.15}] 4.99
via 4.84 $yp

# done buffer, first stage: sensed_b to sensed
set yrow [expr {$ynext - 0.09}]
lassign [inverter $yrow 3.00 1 0.15 0.30 1.80] xp yp ynext ysensed
band $yp 2.34 [expr {$xp + 0.15}]
via 2.49 $yp
m2col 2.49 [expr {$ysensed_b - 0.15}] [expr {$yp + 0.15}]

# done buffer, second stage: sensed to done
# The output is on the left, so that done climbs to its pin 2.2 um from rbl:
# on a track beside rbl it coupled 0.59 fF into rbl.
set yrow [expr {$ynext - 0.09}]
lassign [inverter $yrow 2.90 -1 0.60 1.20 1.40] xp yp ynext ydone
band $yp [expr {$xp - 0.15}] 3.435
via 3.285 $yp
m2col 3.285 [expr {$ysensed - 0.15}] [expr {$yp + 0.15}]

# This stage's vdd rail stops 0.30 um short of the right edge, because the
# bit column's vss band of its clocked inverters ends 0.10 um below it there.
set rail [expr {$ynext - 0.45}]
box values [expr {$w - 0.30}]um [expr {$rail - 0.13}]um ${w}um [expr {$rail + 0.13}]um
erase metal1

# -----------------------------------------------------------------------------
# Replica column: weak read stack
# -----------------------------------------------------------------------------
# Six devices in series up one diffusion under the rbl track: the rbl contact
# at the bottom, the rwl_replica gate, five gates on vdd joined by a poly bar
# on the left, and vss at the top. rwl_replica runs across the whole width
# beside a vss band, at the heights of a cell's rwl and wl, so that the
# replica column adds to rwl_replica what a dummy cell adds to a real rwl. Both
# bands meet the replica row's rwl and wl bands on the right edge.

set yreplica [expr {$row_origin + 0.44}]
set yquiet [expr {$yreplica + 0.44}]
set yr [expr {$yreplica - 0.50}]
set ys [expr {$yreplica + 1.805}]
rect ndiff 4.69 [expr {$yr - 0.15}] 4.99 [expr {$ys + 0.15}]
rect psd 3.00 [expr {$ys - 0.27}] 3.40 [expr {$ys + 0.27}]
hgate $yreplica 0.13 4.51 5.65
pcon 5.50 $yreplica
for {set gate 1} {$gate <= 5} {incr gate} {
    hgate [expr {$yreplica + 0.31 * $gate}] 0.13 4.30 5.17
}
rect poly 4.20 [expr {$yreplica + 0.245}] 4.50 [expr {$yreplica + 1.615}]
cut pc 4.35 [expr {$yreplica + 0.93}]
rect metal1 4.66 [expr {$yr - 0.13}] 5.02 [expr {$yr + 0.13}]
band $yreplica 0 $w
band $yquiet 0 $w
rect metal1 1.93 [expr {$yreplica + 0.80}] 4.48 [expr {$yreplica + 1.06}]
band $ys 0 $w
cut ndc 4.84 $yr
cut ndc 4.84 $ys
cut psc 3.20 $ys
via 4.84 $yr
via 1.27 $yquiet
via 2.08 [expr {$yreplica + 0.93}]
via 1.27 $ys
pin rwl_replica metal1 5.74 [expr {$yreplica - 0.13}] $w [expr {$yreplica + 0.13}]

# -----------------------------------------------------------------------------
# Replica column: vertical Metal2 above the array
# -----------------------------------------------------------------------------

set yend [expr {$ys + 0.40}]
m2col 1.27 $top $yend
m2col 2.08 $top $yend
m2col 4.84 $top [expr {$yr + 0.15}]
m2col 2.615 [expr {$ydone - 0.15}] $yend
pin done metal2 2.515 [expr {$yend - 0.3}] 2.715 $yend
pin vdd  metal2 1.98 [expr {$yend - 0.3}] 2.18 $yend
pin vss  metal2 1.17 [expr {$yend - 0.3}] 1.37 $yend

save alyra_replica_column
gds write alyra_replica_column

# -----------------------------------------------------------------------------
# Replica row: dummy cells
# -----------------------------------------------------------------------------
# The row's own frame: cells from x 0 to 72, rwl band at 0.44. A Metal3 vdd
# strap at 1.80 joins the cells' vdd tracks, and the cells' own vss strap runs
# along the top edge.

load alyra_replica_row

set span [expr {$columns * $w}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $w}]
    getcell alyra_dummy_row child 0 0 parent ${x}um 0um
    identify xcell$column
    rect via2 [expr {$x + 1.98}] 1.70 [expr {$x + 2.18}] 1.90
}

# -----------------------------------------------------------------------------
# Replica row: rwl_replica driver
# -----------------------------------------------------------------------------
# A NAND3 and inverter as alyra_wordline_driver, a and b tied to vdd. Gates
# run vertically: the inverter's output contact faces the cells and meets the
# rwl band, and the NAND's series stack runs wordline_b, enable, b, a, vss
# from the inverter outwards, so that a and b are contacted above their
# pull-ups, clear of the inverter's tall pull-up.

set dx [expr {$span + 0.10}]
proc at_x {x} { global dx; return [expr {$dx + $x}] }

# diffusions: inverter left, NAND right
rect ndiff [at_x 0.05] -0.20 [at_x 1.01] 0.60
rect pdiff [at_x 0.05] 1.22 [at_x 1.01] 2.82
rect ndiff [at_x 1.22] -0.20 [at_x 3.05] 0.40
rect pdiff [at_x 1.22] 1.22 [at_x 3.05] 1.62
rect nwell [at_x -0.26] 0.91 [at_x 3.96] 3.72
rect nsd [at_x 3.35] 2.99 [at_x 3.65] 3.41
rect psd [at_x 3.30] -1.37 [at_x 3.70] -0.83

# gates
vgate [at_x 0.605] 0.13 -0.38 3.00
pcon [at_x 0.605] 0.91
vgate [at_x 1.625] 0.13 -0.60 1.80
pcon [at_x 1.625] -0.45
foreach x {2.135 2.645} {
    vgate [at_x $x] 0.13 -0.38 2.05
    pcon [at_x $x] 1.90
}

# contacts
rect ndc [at_x 0.12] -0.12 [at_x 0.28] 0.52
rect ndc [at_x 0.78] -0.12 [at_x 0.94] 0.52
rect pdc [at_x 0.12] 1.30 [at_x 0.28] 2.74
rect pdc [at_x 0.78] 1.30 [at_x 0.94] 2.74
foreach x {1.37 2.90} { cut ndc [at_x $x] 0.10 }
foreach x {1.37 1.88 2.39 2.90} { cut pdc [at_x $x] 1.42 }
cut nsc [at_x 3.50] 3.20
cut psc [at_x 3.50] -1.10

# Metal1: output into the rwl band, wordline_b, rails
rect metal1 [at_x 0.12] -0.17 [at_x 0.28] 2.79
rect metal1 $span 0.31 [at_x 0.28] 0.57
rect metal1 [at_x 0.50] 0.78 [at_x 2.47] 1.04
rect metal1 [at_x 1.29] -0.03 [at_x 1.45] 1.55
rect metal1 [at_x 2.31] 0.78 [at_x 2.47] 1.55
rect metal1 [at_x 0.78] -1.23 [at_x 0.94] 0.57
rect metal1 [at_x 2.82] -1.23 [at_x 2.98] 0.23
rect metal1 [at_x 0.78] 1.25 [at_x 0.94] 3.33
rect metal1 [at_x 1.80] 1.29 [at_x 1.96] 1.75
rect metal1 [at_x 1.80] 1.75 [at_x 3.05] 3.33
rect metal1 [at_x 2.82] 1.29 [at_x 2.98] 1.75
rect metal1 [at_x 1.475] -0.61 [at_x 1.775] -0.29
rect metal1 [at_x 0.78] -1.23 [at_x 4.45] -0.97
rect metal1 [at_x 0.78] 3.07 [at_x 3.95] 3.33

# supplies up to the Metal3 straps, enable up to its pin on the top edge
set xend [at_x 4.60]
rect metal3 $span 3.01 $xend 3.27
rect metal3 0 1.67 $xend 1.93
via [at_x 3.80] 3.20
rect metal2 [at_x 3.70] 1.65 [at_x 3.90] 3.35
rect via2 [at_x 3.70] 1.70 [at_x 3.90] 1.90
via [at_x 4.30] -1.10
rect metal2 [at_x 4.20] -1.25 [at_x 4.40] 3.29
rect via2 [at_x 4.20] 3.04 [at_x 4.40] 3.24
via [at_x 1.625] -0.45
rect metal2 [at_x 1.525] -0.60 [at_x 1.725] 3.72

pin enable      metal2 [at_x 1.525] 3.42 [at_x 1.725] 3.72
pin rwl_replica metal1 0 0.31 0.26 0.57
pin vdd         metal3 0 1.67 0.26 1.93
pin vss         metal3 0 3.01 0.26 3.27

save alyra_replica_row
gds write alyra_replica_row
quit -noprompt
