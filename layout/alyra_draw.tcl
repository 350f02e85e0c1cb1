# =============================================================================
# alyra_draw.tcl    drawing procedures and the bit cell
# =============================================================================
# Coordinates are in um. Sourced by the layout scripts after they cd to the
# output folder.

snap internal
drc off

# -----------------------------------------------------------------------------
# Drawing procedures
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one 0.16 um contact cut (ndc, pdc, pc, psc, nsc) centred on x y
proc cut {type x y} {
    rect $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# one via1, drawn 0.20 um so that Magic cuts 0.19 um
proc via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# -----------------------------------------------------------------------------
# Bit cell
# -----------------------------------------------------------------------------
# Diffusion runs up the column and gates cross it. From the bottom edge: bl,
# blb and rbl contacts, the rwl and wl bands on Metal1, q and qb, the
# cross-coupled gates, the pull-up sources, the qb crossing, and the vss and
# vdd contacts with both ties on the top edge. Contacts on an edge are drawn
# whole, so that the mirrored neighbour draws the same cut over them.

# The width leaves 0.44 and 0.75 um between rbl and its vss shields: at
# 0.21 um their sidewall coupling gave rbl twice its estimated load.
#
# The replica's dummies are the same cell with a few changes. kind "row" has
# no bl, blb or rbl contact, q tied to vdd so that the lower read device is
# on, and wl tied to vss. kind "column" keeps its rbl contact, has no bl or
# blb contact, and has q tied to vss so that its read stack is off. In both,
# the unused bitline tracks join the vss strap on the top edge.
set cell_h 3.14
set cell_w 6.00

proc draw_cell {{name alyra_cell} {kind cell}} {
    global cell_h cell_w
    set h $cell_h
    set w $cell_w
    switch $kind {
        cell   { set lines {bl blb rbl} }
        row    { set lines {} }
        column { set lines {rbl} }
        default { error "draw_cell: unknown kind $kind" }
    }
    set bitline_x {bl 0.45 blb 3.72 rbl 4.84}
    load $name
    set ytop [expr {$h + 0.15}]

    # n-well, reaching past the tie by NW.e
    rect nwell 1.11 0 3.06 [expr {$h + 0.51}]

    # access and pull-down diffusions, left and right of the well
    rect ndiff 0.30 -0.15 0.60 0.15
    rect ndiff 0.375 0.15 0.525 1.17
    rect ndiff 0.30 1.17 0.80 $ytop
    rect ndiff 3.57 -0.15 3.87 0.15
    rect ndiff 3.645 0.15 3.795 1.17
    rect ndiff 3.37 1.17 3.87 $ytop

    # read stack
    rect ndiff 4.69 -0.15 4.99 $ytop

    # pull-ups; the 0.30 um contact ends keep 0.07 um from the gate (Gat.d)
    foreach x {1.42 2.45} {
        rect pdiff $x 1.17 [expr {$x + 0.30}] 1.47
        rect pdiff [expr {$x + 0.075}] 1.47 [expr {$x + 0.225}] 2.11
        rect pdiff $x 2.11 [expr {$x + 0.30}] 2.41
    }

    # ties on the top edge, 0.40 by 0.54 um so that pSD reaches 0.25 um2 (pSD.k)
    rect psd 4.08 [expr {$h - 0.27}] 4.48 [expr {$h + 0.27}]
    rect nsd 1.93 [expr {$h - 0.27}] 2.23 [expr {$h + 0.27}]

    # word-line gates
    rect poly 0.195 0.815 3.975 0.945
    rect poly 0.87 0.73 1.17 1.03
    rect poly 4.32 0.375 5.17 0.505
    rect poly 4.32 0.29 4.62 0.59

    # qb gate: pull-down, 0.5 um pull-up and a stub up to its contact
    rect poly 0.12 1.54 1.825 1.67
    rect poly 0.87 1.54 1.825 2.04
    rect poly 0.87 2.04 1.17 2.85

    # q gate: pull-up, pull-down, read device and a contact below
    rect poly 2.01 1.17 2.31 1.54
    rect poly 2.01 1.54 2.855 2.04
    rect poly 2.855 1.54 5.17 1.67

    # Metal1: bitline lands, word-line bands, q, qb and supplies
    foreach line $lines {
        set x [dict get $bitline_x $line]
        rect metal1 [expr {$x - 0.18}] -0.13 [expr {$x + 0.18}] 0.13
    }
    rect metal1 0 0.31 $w 0.57
    rect metal1 0 0.75 $w 1.01
    rect metal1 0.32 1.19 2.29 1.45
    rect metal1 2.47 1.19 3.85 1.45
    rect metal1 2.91 1.19 3.07 2.83
    rect metal1 1.44 2.13 2.73 2.39
    rect metal1 0.89 2.57 3.07 2.83
    rect metal1 0.52 [expr {$h - 0.13}] 1.42 [expr {$h + 0.13}]
    rect metal1 1.88 [expr {$h - 0.13}] 2.28 [expr {$h + 0.13}]
    rect metal1 3.59 [expr {$h - 0.13}] 5.94 [expr {$h + 0.13}]

    # Metal2 tracks: bl, vss, vdd, blb, vss, rbl, vss; the first vss keeps
    # 0.62 um from bl for the same reason
    foreach x {0.35 1.17 1.98 3.62 4.10 4.74 5.69} {
        rect metal2 $x -0.15 [expr {$x + 0.20}] $ytop
    }

    # vss strap on Metal3 along the top edge, joining the columns side by side
    rect metal3 0 [expr {$h - 0.13}] $w [expr {$h + 0.13}]

    # contacts, every cut edge on the 0.01 um grid: Magic moves a cut drawn
    # half a step off it out of its enclosure (Cnt.c)
    foreach line $lines {
        cut ndc [dict get $bitline_x $line] 0
    }
    foreach {x y} {0.45 1.32 3.72 1.32} {
        cut ndc $x $y
    }
    cut ndc 0.65 $h
    cut ndc 3.72 $h
    cut ndc 4.84 $h
    foreach {x y} {1.57 1.32 1.57 2.26 2.60 1.32 2.60 2.26} {
        cut pdc $x $y
    }
    cut pc 1.02 0.88
    cut pc 4.47 0.44
    cut pc 1.02 2.70
    cut pc 2.16 1.32
    cut psc 4.28 $h
    cut nsc 2.08 $h

    # vias
    set strapped {1.27 4.20 5.79}
    foreach {line x} $bitline_x {
        if {$line in $lines} {
            via $x 0
        } else {
            lappend strapped $x
        }
    }
    foreach x {1.27 2.08 4.20 5.79} { via $x $h }
    via 2.08 2.26
    foreach x $strapped {
        rect via2 [expr {$x - 0.1}] [expr {$h - 0.1}] [expr {$x + 0.1}] [expr {$h + 0.1}]
    }

    # dummy ties: q to a supply track, and the row's wl to vss
    switch $kind {
        row {
            via 2.08 1.32
            via 1.27 0.88
        }
        column { via 1.27 1.32 }
    }

    if {$kind ne "row"} {
        pin wl  metal1 0 0.75 0.26 1.01
    }
    pin rwl metal1 0 0.31 0.26 0.57
    if {$kind eq "cell"} {
        pin bl  metal2 0.35 0.3 0.55 0.5
        pin blb metal2 3.62 0.3 3.82 0.5
    }
    if {"rbl" in $lines} {
        pin rbl metal2 4.74 0.3 4.94 0.5
    }
    pin vdd metal2 1.98 1.0 2.18 1.2
    pin vss metal2 1.17 1.0 1.37 1.2
    save $name
}

# -----------------------------------------------------------------------------
# Column helpers
# -----------------------------------------------------------------------------

# poly contact with its 0.30 um poly land
proc pcon {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut pc $x $y
}

# vertical poly line of length l (gate) centred on x
proc vgate {x l y1 y2} {
    rect poly [expr {$x - $l / 2.0}] $y1 [expr {$x + $l / 2.0}] $y2
}

# horizontal poly line of length l centred on y
proc hgate {y l x1 x2} {
    rect poly $x1 [expr {$y - $l / 2.0}] $x2 [expr {$y + $l / 2.0}]
}

# M1 band 0.26 um tall centred on y
proc band {y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# M1 column 0.16 um wide centred on x
proc mcol {x y1 y2} {
    rect metal1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

proc m2col {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# One inverter in a row of its own between a vss rail at the bottom and a vdd
# rail at the top, both across the width w. The output drops to its Metal2
# track on the pull-up drain; the gate contact sits 0.125 um off the gate,
# away from the output, to clear it on Metal1. dir 1 puts the output right of
# the gate. Returns the gate contact, the top of the well and the output's
# via height.
proc inverter {yb xg dir wn wp ntap} {
    global w
    set xs [expr {$xg - $dir * 0.285}]
    set xo [expr {$xg + $dir * 0.285}]
    set xl [expr {min($xs, $xo) - 0.15}]
    set xr [expr {max($xs, $xo) + 0.15}]
    set nb [expr {$yb + 0.42}]
    if {$wn < 0.3} {
        set nt [expr {$nb + 0.30}]
        set nc [expr {$nb + 0.15}]
        foreach x [list $xs $xo] { rect ndiff [expr {$x - 0.15}] $nb [expr {$x + 0.15}] $nt }
        rect ndiff $xl [expr {$nc - $wn / 2.0}] $xr [expr {$nc + $wn / 2.0}]
        set gb [expr {$nc - $wn / 2.0 - 0.18}]
    } else {
        set nt [expr {$nb + $wn}]
        set nc [expr {$nb + $wn / 2.0}]
        rect ndiff $xl $nb $xr $nt
        set gb [expr {$nb - 0.18}]
    }
    set yp [expr {$nt + 0.31}]
    set pb [expr {$nt + 0.62}]
    set pt [expr {$pb + $wp}]
    set pc [expr {$pb + $wp / 2.0}]
    set rail [expr {$pt + 0.29}]
    rect pdiff $xl $pb $xr $pt
    rect nwell [expr {min($xl, $ntap) - 0.31}] [expr {$pb - 0.31}] [expr {max($xr, $ntap + 0.30) + 0.31}] [expr {$rail + 0.45}]
    rect nsd $ntap [expr {$rail - 0.21}] [expr {$ntap + 0.30}] [expr {$rail + 0.21}]
    vgate $xg 0.13 $gb [expr {$pt + 0.18}]
    set xp [expr {$xg - $dir * 0.125}]
    pcon $xp $yp
    band [expr {$yb + 0.13}] 0 $w
    band $rail 0 $w
    foreach x [list $xs $xo] {
        cut ndc $x $nc
        cut pdc $x $pc
    }
    rect metal1 [expr {$xs - 0.13}] [expr {$yb + 0.13}] [expr {$xs + 0.13}] [expr {$nc + 0.13}]
    rect metal1 [expr {$xs - 0.13}] [expr {$pc - 0.13}] [expr {$xs + 0.13}] $rail
    mcol $xo [expr {$nc - 0.13}] [expr {$pc + 0.13}]
    rect metal1 [expr {$xo - 0.15}] [expr {$pc - 0.13}] [expr {$xo + 0.15}] [expr {$pc + 0.13}]
    cut nsc [expr {$ntap + 0.15}] $rail
    via $xo $pc
    via 1.27 [expr {$yb + 0.13}]
    via 2.08 $rail
    return [list $xp $yp [expr {$rail + 0.45}] $pc]
}

# rbl precharge above a column's top row, at the pitch of the bit column: the
# bit column and the replica column draw the same one. Its gate band runs the
# column's width w, and pre_d_b is pinned at the left edge. The well keeps
# 0.31 um from the top row's rbl contact (NW.d) and touches the array's well,
# which ends on the same edge.
proc rbl_precharge {top w} {
    set yb [expr {$top + 0.92}]
    set yg [expr {$top + 1.36}]
    set yt [expr {$top + 1.80}]
    rect nwell 3.89 [expr {$top + 0.46}] 5.30 [expr {$yt + 0.46}]
    rect pdiff 4.69 [expr {$yb - 0.15}] 4.99 [expr {$yb + 0.15}]
    rect pdiff 4.69 [expr {$yt - 0.15}] 4.99 [expr {$yt + 0.15}]
    rect pdiff 4.765 [expr {$yb + 0.15}] 4.915 [expr {$yt - 0.15}]
    rect nsd 4.13 [expr {$yt - 0.21}] 4.43 [expr {$yt + 0.21}]
    hgate $yg 0.13 4.31 5.095
    pcon 4.46 $yg
    band $yg 0 $w
    rect metal1 4.66 [expr {$yb - 0.13}] 5.02 [expr {$yb + 0.13}]
    band $yt 1.93 4.97
    cut pdc 4.84 $yb
    cut pdc 4.84 $yt
    cut nsc 4.28 $yt
    via 4.84 $yb
    via 2.08 $yt
    pin pre_d_b metal1 0 [expr {$yg - 0.13}] 0.26 [expr {$yg + 0.13}]
}

# 16 rows of a cell of height h, odd rows upside down so that each pair shares
# its top-edge contacts, each named xcellROW, with its wl and rwl pinned at the
# left edge on Metal1
proc cell_rows {cell h} {
    for {set row 0} {$row < 16} {incr row} {
        if {$row % 2 == 0} {
            set base [expr {$row * $h}]
            getcell $cell child 0 0 parent 0um ${base}um
            set wl [expr {$base + 0.88}]
            set rwl [expr {$base + 0.44}]
        } else {
            set base [expr {($row + 1) * $h}]
            getcell $cell v child 0 0 parent 0um ${base}um
            set wl [expr {$base - 0.88}]
            set rwl [expr {$base - 0.44}]
        }
        identify xcell$row
        band $wl 0 0.26
        band $rwl 0 0.26
        pin wl$row metal1 0 [expr {$wl - 0.13}] 0.26 [expr {$wl + 0.13}]
        pin rwl$row metal1 0 [expr {$rwl - 0.13}] 0.26 [expr {$rwl + 0.13}]
    }
}
