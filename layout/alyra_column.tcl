# =============================================================================
# alyra_column.tcl    ALYRA bit cell and bit column
# =============================================================================
# Run from the project root; the cells are written to build/layout.

set here [file dirname [file normalize [info script]]]
set out [file normalize build/layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain alyra_cell.mag alyra_column.mag] { file delete $old }
source [file join $here alyra_draw.tcl]

# -----------------------------------------------------------------------------
# Bit column: array
# -----------------------------------------------------------------------------

draw_cell
gds write alyra_cell

set w $cell_w
set h $cell_h
set top [expr {16 * $h}]
load alyra_column

# odd rows upside down, so that each pair shares its top-edge contacts
cell_rows alyra_cell $h

# -----------------------------------------------------------------------------
# Bitline precharge and equaliser
# -----------------------------------------------------------------------------
# One pull-up strip holds the bl pull-up above the equaliser, the other the
# blb pull-up; a poly bar joins the two gate rows.

set y1 -0.46
set yg1 -0.90
set y2 -1.34
set yg2 -1.625
set y3 -1.91
rect nwell 1.06 -2.37 3.21 0
foreach y [list $y1 $y2 $y3] { rect pdiff 1.37 [expr {$y - 0.15}] 1.67 [expr {$y + 0.15}] }
rect pdiff 1.445 [expr {$y2 + 0.15}] 1.595 [expr {$y1 - 0.15}]
rect pdiff 1.445 [expr {$y3 + 0.15}] 1.595 [expr {$y2 - 0.15}]
foreach y [list $y1 $y2] { rect pdiff 2.60 [expr {$y - 0.15}] 2.90 [expr {$y + 0.15}] }
rect pdiff 2.675 [expr {$y2 + 0.15}] 2.825 [expr {$y1 - 0.15}]
rect nsd 1.93 -0.67 2.23 -0.25
hgate $yg1 0.13 1.17 3.005
hgate $yg2 0.13 1.17 1.775
rect poly 1.17 [expr {$yg2 - 0.065}] 1.30 [expr {$yg1 + 0.065}]
pcon 2.14 $yg1
band $y1 1.39 2.88
band $yg1 0 $w
band $y2 0.30 1.65
band $y2 2.62 3.87
band $y3 1.39 3.87
foreach y [list $y1 $y2 $y3] { cut pdc 1.52 $y }
foreach y [list $y1 $y2] { cut pdc 2.75 $y }
cut nsc 2.08 $y1
via 0.45 $y2
via 2.08 $y1
via 3.72 $y2
via 3.72 $y3
pin pre_p_b metal1 0 [expr {$yg1 - 0.13}] 0.26 [expr {$yg1 + 0.13}]

# -----------------------------------------------------------------------------
# Write driver
# -----------------------------------------------------------------------------
# Two 0.8 um stacks under bl and blb, and the din inverter between them in the
# precharge well.

set ya -2.83
set yw -3.27
set yx -3.71
set yd -4.15
set yc -4.59
rect nwell 1.91 -5.05 2.83 -2.37
rect ndiff 0.80 -4.74 1.60 -2.68
rect ndiff 3.65 -4.74 4.45 -2.68
rect pdiff 2.22 -4.74 2.52 -3.56
foreach y [list $yx $yc] { rect ndiff 3.14 [expr {$y - 0.15}] 3.44 [expr {$y + 0.15}] }
rect ndiff 3.215 [expr {$yc + 0.15}] 3.365 [expr {$yx - 0.15}]
hgate $yw 0.13 0.62 4.63
pcon 1.91 $yw
hgate $yd 0.13 0.43 1.78
pcon 0.58 $yd
hgate $yd 0.13 2.04 4.85
pcon 4.70 $yd
band $ya 0.30 1.58
band $ya 3.57 4.43
band $yw 0 $w
band $yx 2.24 3.42
mcol 2.37 $yd $yx
band $yd 0.45 2.45
band $yd 4.57 5.26
band $yc 0.71 1.58
band $yc 1.93 2.50
band $yc 3.16 4.43
foreach y [list $ya $yc] {
    rect ndc 0.87 [expr {$y - 0.08}] 1.53 [expr {$y + 0.08}]
    rect ndc 3.72 [expr {$y - 0.08}] 4.38 [expr {$y + 0.08}]
}
foreach y [list $yx $yc] {
    cut pdc 2.37 $y
    cut ndc 3.29 $y
}
via 0.45 $ya
via 3.72 $ya
via 5.11 $yd
via 0.86 $yc
via 2.08 $yc
via 4.20 $yc
pin write metal1 0 [expr {$yw - 0.13}] 0.26 [expr {$yw + 0.13}]

# -----------------------------------------------------------------------------
# Processor sense: input and output inverters
# -----------------------------------------------------------------------------

rect nwell 0.555 -6.60 5.16 -5.05
rect nsd 1.96 -5.71 2.26 -5.29
band -5.50 0 $w
band -7.90 0 $w
rect pdiff 0.87 -6.09 1.74 -5.79
rect pdiff 2.61 -6.09 3.48 -5.79
rect pdiff 4.04 -6.29 4.85 -5.79
foreach {x1 x2} {0.87 1.74 2.61 3.48} {
    rect ndiff $x1 -7.61 [expr {$x1 + 0.30}] -7.31
    rect ndiff [expr {$x2 - 0.30}] -7.61 $x2 -7.31
    rect ndiff [expr {$x1 + 0.30}] -7.535 [expr {$x2 - 0.30}] -7.385
}
rect ndiff 4.04 -7.61 4.85 -7.31
vgate 1.305 0.13 -7.715 -5.61
vgate 3.045 0.13 -7.715 -5.61
vgate 4.445 0.13 -7.79 -5.61
pcon 1.10 -7.02
pcon 3.25 -7.02
pcon 4.30 -6.58
band -7.02 0.30 1.23
band -7.02 3.12 3.87
band -6.58 3.02 4.43
foreach x {1.59 2.76} { mcol $x -7.59 -5.81 }
mcol 4.70 -7.59 -5.91
foreach x {1.02 3.33} {
    rect metal1 [expr {$x - 0.13}] -7.77 [expr {$x + 0.13}] -7.33
    rect metal1 [expr {$x - 0.13}] -6.07 [expr {$x + 0.13}] -5.50
}
rect metal1 4.06 -7.77 4.32 -7.33
rect metal1 4.06 -6.17 4.32 -5.50
rect metal1 1.44 -6.71 1.74 -6.45
rect metal1 2.61 -7.15 2.91 -6.89
rect metal1 4.55 -7.15 4.85 -6.89
foreach x {1.02 1.59 2.76 3.33} {
    cut pdc $x -5.94
    cut ndc $x -7.46
}
foreach x {4.19 4.70} {
    cut pdc $x -6.04
    cut ndc $x -7.46
}
cut nsc 2.11 -5.50
foreach {x y} {2.08 -5.50 0.86 -7.90 4.20 -7.90 0.45 -7.02 3.72 -7.02 1.59 -6.58 2.76 -7.02 4.70 -7.02 3.17 -6.58} {
    via $x $y
}

# -----------------------------------------------------------------------------
# Processor sense: latch and read stacks
# -----------------------------------------------------------------------------
# The latch's pull-downs and the read stacks share their diffusion: bridges
# join state, vss and state_b, and the read gates reach their contacts in the
# holes between the bridges.

rect nwell 0.46 -9.27 3.73 -7.92
rect nsd 0.70 -8.58 1.00 -8.16
band -8.37 0 $w
foreach x {1.32 2.22 3.12} { rect pdiff $x -8.96 [expr {$x + 0.30}] -8.66 }
rect pdiff 1.62 -8.885 3.12 -8.735
foreach x {1.32 3.12} { rect ndiff $x -10.28 [expr {$x + 0.30}] -9.98 }
rect ndiff 1.62 -10.205 3.12 -10.055
rect ndiff 1.32 -11.23 1.62 -10.28
rect ndiff 2.22 -11.23 2.52 -10.055
rect ndiff 3.12 -11.23 3.42 -10.28
rect ndiff 1.32 -11.63 3.42 -11.23

# latch gates, 0.2 um over the pull-ups
rect poly 1.82 -9.40 2.02 -8.555
rect poly 1.855 -10.385 1.985 -9.40
pcon 1.92 -9.25
rect poly 2.72 -9.54 2.92 -8.555
rect poly 2.755 -10.385 2.885 -9.54
pcon 2.82 -9.69

# read and sense gates of the stacks
vgate 1.755 0.13 -11.81 -10.57
pcon 1.84 -10.72
vgate 2.985 0.13 -11.81 -10.57
pcon 2.90 -10.72
vgate 2.065 0.13 -12.14 -11.05
pcon 1.98 -12.14
vgate 2.675 0.13 -12.14 -11.05
pcon 2.76 -12.14

rect metal1 2.24 -8.94 2.50 -8.24
band -9.25 1.79 3.35
band -9.69 1.39 2.95
mcol 1.47 -10.26 -8.68
mcol 3.27 -10.26 -8.68
rect metal1 3.02 -8.94 3.40 -8.68
band -10.72 0 $w
rect metal1 1.44 -12.27 2.11 -12.01
rect metal1 2.63 -12.31 2.89 -11.95
rect metal1 2.24 -11.56 2.50 -11.30
mcol 2.37 -12.49 -11.30
band -12.62 0 $w
foreach x {1.47 2.37 3.27} { cut pdc $x -8.81 }
foreach x {1.47 3.27} { cut ndc $x -10.13 }
cut ndc 2.37 -11.43
cut nsc 0.85 -8.37
foreach {x y} {2.08 -8.37 3.17 -8.81 1.59 -12.14 2.76 -12.14 0.86 -12.62 4.20 -12.62} {
    via $x $y
}
pin read metal1 0 -10.85 0.26 -10.59

# -----------------------------------------------------------------------------
# Vertical Metal2 below the array
# -----------------------------------------------------------------------------

set ybot -12.80
m2col 0.45 -7.17 0
m2col 3.72 -7.17 0
m2col 0.86 $ybot -0.15
foreach x {2.08 4.20} { m2col $x $ybot 0 }
m2col 1.59 -12.29 -6.43
m2col 2.76 -12.29 -6.87
m2col 3.17 -8.96 -6.43
m2col 4.70 $ybot -6.87
m2col 5.11 $ybot -4.00
pin din metal2 5.01 $ybot 5.21 [expr {$ybot + 0.3}]
pin proc_dout metal2 4.60 $ybot 4.80 [expr {$ybot + 0.3}]
pin vss metal2 0.76 $ybot 0.96 [expr {$ybot + 0.3}]
pin vdd metal2 1.98 $ybot 2.18 [expr {$ybot + 0.3}]

# -----------------------------------------------------------------------------
# rbl precharge above the array
# -----------------------------------------------------------------------------

rbl_precharge $top $w

# -----------------------------------------------------------------------------
# Datapath sense: inverters
# -----------------------------------------------------------------------------

# rbl inverter: rbl to rbl_low
set yrow [expr {$top + 2.15}]
lassign [inverter $yrow 2.775 -1 0.15 0.30 1.80] xp yp ynext yrbl_low
band $yp [expr {$xp - 0.15}] 4.99
via 4.84 $yp
set yrbl $yp

# capture inverter: capture to capture_b, with the capture line on Metal3
set yrow [expr {$ynext + 0.31 - 0.42 + 0.02}]
lassign [inverter $yrow 3.255 -1 0.15 0.30 2.31] xp yp ynext ycap_b
band $yp [expr {$xp - 0.15}] 4.08
via 3.93 $yp
rect via2 3.83 [expr {$yp - 0.1}] 4.03 [expr {$yp + 0.1}]
rect metal3 0 [expr {$yp - 0.13}] $w [expr {$yp + 0.13}]
pin capture metal3 0 [expr {$yp - 0.13}] 0.26 [expr {$yp + 0.13}]
set ycap $yp

# output inverter: store to dp_dout
set yrow [expr {$ynext + 0.31 - 0.42 + 0.02}]
lassign [inverter $yrow 4.125 1 0.40 0.60 3.18] xp yp ynext ydout
band $yp 3.30 [expr {$xp + 0.15}]
via 3.45 $yp
set ystore $yp

# -----------------------------------------------------------------------------
# Datapath sense: clocked input and feedback inverters
# -----------------------------------------------------------------------------
# Pull-ups and pull-downs have gates of their own, since capture and
# capture_b cross between them. Their contacts sit above the pull-ups and
# below the pull-downs and climb to Metal2 tracks; rbl_low and dp_dout,
# shared by both, are contacted in the gap.

set yb [expr {$ynext - 0.14}]
proc at {y} { global yb; return [expr {$yb + $y}] }
set x0 2.23
set g1 2.49
set g2 3.06
set xm 3.45
set g3 3.80
set g4 4.41
set x5 4.70
rect nwell 1.16 [at 1.91] 5.16 [at 3.85]
rect nsd 1.40 [at 3.19] 1.70 [at 3.61]
rect ndiff 2.08 [at 1.30] 3.60 [at 1.60]
rect ndiff 3.60 [at 1.375] 4.55 [at 1.525]
rect ndiff 4.55 [at 1.30] 4.85 [at 1.60]
rect pdiff 2.08 [at 2.22] 3.60 [at 2.67]
rect pdiff 3.60 [at 2.37] 4.55 [at 2.52]
rect pdiff 4.55 [at 2.295] 4.85 [at 2.595]

vgate $g1 0.13 [at 1.12] [at 2.85]
pcon $g1 [at 1.93]
vgate $g4 0.13 [at 1.195] [at 2.70]
pcon $g4 [at 1.93]
vgate $g2 0.13 [at 2.04] [at 2.96]
pcon $g2 [at 2.96]
vgate $g2 0.13 [at 1.01] [at 1.78]
pcon $g2 [at 1.01]
vgate $g3 0.13 [at 2.19] [at 2.96]
pcon $g3 [at 2.96]
vgate $g3 0.13 [at 0.57] [at 1.705]
pcon $g3 [at 0.57]

band [at 0.13] 0 $w
band [at 3.40] 0 $w
band [at 0.57] 2.82 3.93
band [at 1.01] 2.93 4.08
band [at 2.96] 2.82 3.19
band [at 2.96] 3.67 4.08
foreach x [list $x0 $x5] {
    rect metal1 [expr {$x - 0.13}] [at 0.13] [expr {$x + 0.13}] [at 1.58]
    rect metal1 [expr {$x - 0.13}] [at 2.315] [expr {$x + 0.13}] [at 3.40]
}
rect metal1 3.26 [at 1.32] 3.64 [at 1.58]
rect metal1 3.26 [at 2.315] 3.64 [at 2.575]
foreach x [list $g1 $g4] { rect metal1 [expr {$x - 0.15}] [at 1.78] [expr {$x + 0.15}] [at 2.08] }
foreach x [list $x0 $xm] {
    cut ndc $x [at 1.45]
    cut pdc $x [at 2.445]
}
cut ndc $x5 [at 1.45]
cut pdc $x5 [at 2.445]
cut nsc 1.55 [at 3.40]
foreach {x y} {2.49 1.93 4.41 1.93 3.45 1.45 3.45 2.445 2.97 0.57 2.97 2.96 3.93 1.01 3.93 2.96 2.08 3.40 1.27 0.13} {
    via $x [at $y]
}

# -----------------------------------------------------------------------------
# Vertical Metal2 above the array
# -----------------------------------------------------------------------------

set yend [at 3.55]
foreach x {1.27 2.08} { m2col $x $top $yend }
m2col 4.84 $top [expr {$yrbl + 0.15}]
m2col 2.49 [expr {$yrbl_low - 0.15}] [at 2.08]
m2col 2.97 [expr {$ycap_b - 0.15}] [at 3.11]
m2col 3.93 [expr {$ycap - 0.15}] [at 3.11]
m2col 3.45 [expr {$ystore - 0.15}] [at 2.595]
m2col 4.41 [expr {$ydout - 0.15}] $yend
pin dp_dout metal2 4.31 [expr {$yend - 0.3}] 4.51 $yend

save alyra_column
gds write alyra_column
quit -noprompt
