# =============================================================================
# alyra_decoder.tcl    processor and datapath word-line driver stacks
# =============================================================================
# Run from the project root; the cells are written to build/layout.

set here [file dirname [file normalize [info script]]]
set out [file normalize build/layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain alyra_decoder_proc.mag alyra_decoder_dp.mag] { file delete $old }
source [file join $here alyra_draw.tcl]

# -----------------------------------------------------------------------------
# Frames
# -----------------------------------------------------------------------------
# Every shape is drawn in a row's own frame (x along the row, y up from its
# base edge) and mapped through the row's place in the stack. The datapath
# stack is the processor stack turned about both axes, so its outputs face
# left and its predecoders sit above row 15.

set pitch     3.14
set stack_top [expr {16 * $pitch}]
set width     12.21
set ox 0.0
set sx 1
set oy 0.0
set sy 1
set turned 0

proc fmt {v} { return [format %.3f $v] }

proc gx {x} {
    global ox sx turned width
    set v [expr {$ox + $sx * $x}]
    if {$turned} { set v [expr {$width - $v}] }
    return $v
}

proc gy {y} {
    global oy sy turned stack_top
    set v [expr {$oy + $sy * $y}]
    if {$turned} { set v [expr {$stack_top - $v}] }
    return $v
}

proc r {layer x1 y1 x2 y2} {
    set a [gx $x1]
    set b [gx $x2]
    set c [gy $y1]
    set d [gy $y2]
    rect $layer [fmt [expr {min($a, $b)}]] [fmt [expr {min($c, $d)}]] \
        [fmt [expr {max($a, $b)}]] [fmt [expr {max($c, $d)}]]
}

proc sq {layer x y half} {
    r $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc lbl {name layer x1 y1 x2 y2} {
    set a [gx $x1]
    set b [gx $x2]
    set c [gy $y1]
    set d [gy $y2]
    pin $name $layer [fmt [expr {min($a, $b)}]] [fmt [expr {min($c, $d)}]] \
        [fmt [expr {max($a, $b)}]] [fmt [expr {max($c, $d)}]]
}

# row frame: even rows upright, odd rows upside down, as the cells
proc row_frame {row} {
    global ox sx oy sy pitch
    set ox 0.0
    set sx 1
    if {$row % 2 == 0} {
        set oy [expr {$row * $pitch}]
        set sy 1
    } else {
        set oy [expr {($row + 1) * $pitch}]
        set sy -1
    }
}

# slice frame: x measured from a slice origin inside the current row
proc slice_at {x} {
    global ox
    set ox $x
}

# -----------------------------------------------------------------------------
# Shapes
# -----------------------------------------------------------------------------

proc poly_contact {x y} {
    sq poly $x $y 0.15
    sq pc $x $y 0.08
}

proc via1_at {x y} { sq via1 $x $y 0.1 }
proc via2_at {x y} { sq via2 $x $y 0.1 }

# Metal1 land for a via, 0.36 um along y so that it passes M1.d
proc land {x y} {
    r metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# contact column across a diffusion, 0.07 um inside it
proc dcon {type x y1 y2} {
    r $type [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
}

# Metal1 from a diffusion contact to the vss rail (base) or vdd rail (top)
proc to_vss {x ytop} {
    r metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $ytop
}
proc to_vdd {x ybot} {
    global pitch
    r metal1 [expr {$x - 0.13}] $ybot [expr {$x + 0.13}] $pitch
}

# via1, Metal2 pad and via2 from Metal1 up to a Metal3 line
proc stack_via {x y} {
    via1_at $x $y
    r metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via2_at $x $y
}

proc m3_line {y x1 x2} {
    r metal3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.12}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.12}]
}

# Metal1 input line from a track to a gate contact, at the minimum width past
# the via land to keep it off its neighbours
proc input_line {y x1 x2} {
    r metal1 [expr {$x1 - 0.15}] [expr {$y - 0.13}] [expr {$x1 + 0.15}] [expr {$y + 0.13}]
    r metal1 $x1 [expr {$y - 0.08}] [expr {$x2 + 0.13}] [expr {$y + 0.08}]
}

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------
# Vertical Metal2 tracks on the left of every row carry the predecoded lines,
# enable and the supplies down the stack, and the address lines through the
# predecoders. The high lines share their positions with a0 to a1_b, which
# end below them. a2 to a3_b end at the top predecoder row, so their positions
# are left empty between the low lines over the drivers: at 0.3 um the
# sidewall coupling was most of a line's load. The high lines stand in order
# of length, the shortest next to enable, so a turned stack swaps them. Enable
# has a track over the drivers only (see draw_stack).

set track_x [dict create \
    vss  0.40   vdd  0.81 \
    low0 1.50   a3   1.95   low1 2.40   a3_b 2.85 \
    low2 3.30   a2   3.75   low3 4.20   a2_b 4.65 \
    high3 5.20  high2 5.75  high1 6.30  high0 6.85 \
    a0   5.20   a0_b 5.75   a1   6.30   a1_b 6.85 \
    enable 7.50]

# stack-frame y of each track's connections, kept per name
set touches [dict create]

proc touch {name y} {
    global touches
    dict lappend touches $name [gy_stack $y]
}

# y in the untransformed stack frame, before the datapath turn
proc gy_stack {y} {
    global oy sy
    return [expr {$oy + $sy * $y}]
}

# a via from a track onto a line in the current row, via1_at onto Metal1 or
# via2_at onto Metal3; returns the track's x in the current slice frame
proc tap_track {name y {via via1_at}} {
    global track_x ox
    set x [expr {[dict get $track_x $name] - $ox}]
    $via $x $y
    touch $name $y
    return $x
}

# -----------------------------------------------------------------------------
# Row: rails, ties and well
# -----------------------------------------------------------------------------
# The rails stop 0.3 um short of the array edge, clear of the cells' Metal1
# there. Each row ties the substrate on its base edge and the well on its top
# edge, both beside the tracks.

set tie_x    2.70
set well_x1  2.15
set well_x2  11.72
set well_y   1.60

proc row_common {} {
    global width pitch tie_x well_x1 well_x2 well_y
    set rail_end [expr {$width - 0.3}]
    r metal1 0 -0.13 $rail_end 0.13
    r metal1 0 [expr {$pitch - 0.13}] $rail_end [expr {$pitch + 0.13}]
    r nwell $well_x1 $well_y $well_x2 $pitch
    r psd [expr {$tie_x - 0.20}] -0.27 [expr {$tie_x + 0.20}] 0.27
    sq psc $tie_x 0 0.08
    r nsd [expr {$tie_x - 0.15}] [expr {$pitch - 0.27}] [expr {$tie_x + 0.15}] [expr {$pitch + 0.27}]
    sq nsc $tie_x $pitch 0.08
    tap_track vss 0
    tap_track vdd $pitch
}

# -----------------------------------------------------------------------------
# Slice: NAND and inverter
# -----------------------------------------------------------------------------
# The NAND's gates run left to right from its output contact c0, the first
# gate being the top of the NMOS stack. Its PMOS contacts alternate output
# and vdd from c0. Its output joins the inverter's gate on Metal2, so that the
# gap between the diffusions is left to the input lines. The inverter is two
# fingers with its output in the middle, on a 0.30 um strap.
#
# nand: list of {gate_net line_y}, top of the stack first
# sizes: NAND NMOS and PMOS, inverter NMOS and PMOS finger
# Returns the x of the inverter's output strap.

proc gate_slice {nand nn np wn wp} {
    global pitch
    set n [llength $nand]
    set cn [expr {0.51 * $n}]

    # NAND diffusions and gates
    set nb 0.30
    set nt [expr {$nb + $nn}]
    set pt 2.81
    set pb [expr {$pt - $np}]
    r ndiff -0.15 $nb [expr {$cn + 0.15}] $nt
    r pdiff -0.15 $pb [expr {$cn + 0.15}] $pt
    set nyc [expr {($nb + $nt) / 2.0}]
    set pyc [expr {($pb + $pt) / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set g [expr {0.51 * $i + 0.255}]
        r poly [expr {$g - 0.065}] [expr {$nb - 0.18}] [expr {$g + 0.065}] [expr {$pt + 0.18}]
        lassign [lindex $nand $i] net y
        poly_contact $g $y
        input_line $y [tap_track $net $y] $g
    }

    # NAND contacts: c0 output, last vss below; PMOS output and vdd alternate
    sq ndc 0 $nyc 0.08
    land 0 $nyc
    via1_at 0 $nyc
    sq ndc $cn $nyc 0.08
    to_vss $cn [expr {$nyc + 0.13}]
    for {set i 0} {$i <= $n} {incr i} {
        set c [expr {0.51 * $i}]
        sq pdc $c $pyc 0.08
        if {$i % 2 == 0} {
            land $c $pyc
            via1_at $c $pyc
        } else {
            to_vdd $c [expr {$pyc - 0.13}]
        }
    }

    # inverter: supply, gate, output, gate, supply
    set x4 [expr {$cn + 0.56}]
    set x5 [expr {$x4 + 0.51}]
    set x6 [expr {$x5 + 0.51}]
    set inb 0.40
    set int [expr {$inb + $wn}]
    set ipb [expr {$pt - $wp}]
    r ndiff [expr {$x4 - 0.15}] $inb [expr {$x6 + 0.15}] $int
    r pdiff [expr {$x4 - 0.15}] $ipb [expr {$x6 + 0.15}] $pt
    foreach g [list [expr {$x4 + 0.255}] [expr {$x5 + 0.255}]] {
        r poly [expr {$g - 0.065}] [expr {$inb - 0.18}] [expr {$g + 0.065}] [expr {$pt + 0.18}]
    }
    set yp 1.30
    r poly $x4 [expr {$yp - 0.065}] [expr {$x5 + 0.32}] [expr {$yp + 0.065}]
    r poly [expr {$x4 - 0.15}] [expr {$yp - 0.15}] [expr {$x4 + 0.32}] [expr {$yp + 0.15}]
    poly_contact $x4 $yp
    land $x4 $yp
    via1_at $x4 $yp
    foreach x [list $x4 $x5 $x6] {
        dcon ndc $x $inb $int
        dcon pdc $x $ipb $pt
    }
    foreach x [list $x4 $x6] {
        to_vss $x [expr {$int - 0.02}]
        to_vdd $x [expr {$ipb + 0.02}]
    }
    r metal1 [expr {$x5 - 0.15}] 0.31 [expr {$x5 + 0.15}] [expr {$pt - 0.02}]

    # NAND output to the inverter gate on Metal2
    r metal2 -0.10 [expr {$nyc - 0.15}] 0.10 [expr {$pyc + 0.15}]
    r metal2 -0.15 [expr {$pyc - 0.10}] [expr {$x4 + 0.10}] [expr {$pyc + 0.10}]
    r metal2 [expr {$x4 - 0.10}] [expr {$yp - 0.15}] [expr {$x4 + 0.10}] [expr {$pyc + 0.10}]
    return $x5
}

# -----------------------------------------------------------------------------
# Word-line driver row
# -----------------------------------------------------------------------------
# The output leaves the strap on Metal2 over the right-hand supply contacts
# and comes down to a Metal1 stub on the band at the array edge.

set slice_x 8.15

proc driver_row {row address band name} {
    global slice_x width
    row_frame $row
    row_common
    slice_at $slice_x
    set low "low[expr {$address % 4}]"
    set high "high[expr {$address / 4}]"
    set x5 [gate_slice [list [list enable 1.14] [list $high 1.58] [list $low 2.02]] 0.6 0.4 0.4 0.8]
    set x7 [expr {$x5 + 1.01}]
    set edge [expr {$width - $slice_x}]
    via1_at $x5 $band
    r metal2 [expr {$x5 - 0.15}] [expr {$band - 0.10}] [expr {$x7 + 0.15}] [expr {$band + 0.10}]
    via1_at $x7 $band
    r metal1 [expr {$x7 - 0.15}] [expr {$band - 0.13}] $edge [expr {$band + 0.13}]
    lbl $name metal1 [expr {$edge - 0.26}] [expr {$band - 0.13}] $edge [expr {$band + 0.13}]
}

# -----------------------------------------------------------------------------
# Predecoder rows
# -----------------------------------------------------------------------------
# One NAND2 and inverter a row, its output up on Metal3 to its track. Output
# k takes the first address bit true in its stack top if bit 0 of k is set,
# and the second bit true at the bottom if bit 1 is set, as the schematic.

proc predecoder_row {row first second k output} {
    global slice_x
    row_frame $row
    row_common
    slice_at $slice_x
    set top [expr {$k & 1 ? $first : "${first}_b"}]
    set bottom [expr {$k & 2 ? $second : "${second}_b"}]
    set x5 [gate_slice [list [list $top 1.14] [list $bottom 1.58]] 0.6 0.6 0.3 0.6]
    set yo 0.90
    stack_via $x5 $yo
    m3_line $yo [tap_track $output $yo via2_at] $x5
}

# Address inverters, two a row. Each gate reaches a contact over its supply
# column, and input and output climb to Metal3 lines at their own heights.
proc inverter_row {row pairs} {
    global slice_x
    row_frame $row
    row_common
    set u $slice_x
    foreach {net yin yout} $pairs {
        set xs $u
        set g [expr {$u + 0.255}]
        set xo [expr {$u + 0.51}]
        r ndiff [expr {$xs - 0.15}] 0.30 [expr {$xo + 0.15}] 0.75
        r pdiff [expr {$xs - 0.15}] 1.91 [expr {$xo + 0.15}] 2.81
        r poly [expr {$g - 0.065}] 0.12 [expr {$g + 0.065}] 2.99
        r poly [expr {$xs - 0.15}] [expr {$yin - 0.15}] [expr {$g + 0.065}] [expr {$yin + 0.15}]
        poly_contact $xs $yin
        land $xs $yin
        foreach x [list $xs $xo] {
            dcon ndc $x 0.30 0.75
            dcon pdc $x 1.91 2.81
        }
        to_vss $xs 0.73
        to_vdd $xs 1.93
        r metal1 [expr {$xo - 0.15}] 0.32 [expr {$xo + 0.15}] 2.79
        stack_via $xs $yin
        stack_via $xo $yout
        m3_line $yin [tap_track $net $yin via2_at] $xs
        m3_line $yout [tap_track "${net}_b" $yout via2_at] $xo
        set u [expr {$u + 1.60}]
    }
}

# -----------------------------------------------------------------------------
# Stack
# -----------------------------------------------------------------------------
# Rows 0 to 15 are the drivers, rows -1 to -4 the high predecoder's outputs,
# -5 to -8 the low predecoder's and -9 and -10 the address inverters. The
# address, enable and supply lines end in pins on the bottom edge, which the
# datapath stack turns to its top.

proc draw_stack {cell band prefix turn} {
    global turned touches track_x pitch width
    set turned $turn
    set touches [dict create]
    set upright $track_x
    if {$turn} {
        for {set k 0} {$k < 4} {incr k} {
            dict set track_x high$k [dict get $upright high[expr {3 - $k}]]
        }
    }
    load $cell

    for {set row 0} {$row < 16} {incr row} {
        set address [expr {$turn ? 15 - $row : $row}]
        driver_row $row $address $band "$prefix$address"
    }
    for {set k 0} {$k < 4} {incr k} {
        predecoder_row [expr {-1 - $k}] a2 a3 $k "high$k"
        predecoder_row [expr {-5 - $k}] a0 a1 $k "low$k"
    }
    inverter_row -9 {a0 1.10 2.05 a1 1.57 2.55}
    inverter_row -10 {a2 1.10 2.05 a3 1.57 2.55}

    # Enable climbs past the predecoders at the far edge, away from their
    # tracks, and steps across to its own track on Metal3 just below row 0.
    set riser [expr {$width - 0.31}]
    set jog 0.40
    row_frame -1
    slice_at 0
    m3_line $jog [tap_track enable $jog via2_at] $riser
    via2_at $riser $jog
    r metal2 [expr {$riser - 0.10}] [expr {$jog - 0.15}] [expr {$riser + 0.10}] [expr {10 * $pitch + 0.15}]

    # tracks, each from its lowest to its highest connection
    set bottom [expr {-10 * $pitch}]
    set pins {a0 addr0 a1 addr1 a2 addr2 a3 addr3 vss vss vdd vdd}
    row_frame 0
    slice_at 0
    dict for {name ys} $touches {
        set x [dict get $track_x $name]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        if {[dict exists $pins $name]} { set y1 [expr {$bottom - 0.15}] }
        r metal2 [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] $y2
    }
    foreach {name port} $pins {
        set x [dict get $track_x $name]
        lbl $port metal2 [expr {$x - 0.10}] [expr {$bottom - 0.15}] [expr {$x + 0.10}] [expr {$bottom + 0.15}]
    }
    lbl enable metal2 [expr {$riser - 0.10}] [expr {$bottom - 0.15}] [expr {$riser + 0.10}] [expr {$bottom + 0.15}]

    save $cell
    gds write $cell
    set track_x $upright
}

draw_stack alyra_decoder_proc 0.88 wl 0
draw_stack alyra_decoder_dp 0.44 rwl 1
quit -noprompt
