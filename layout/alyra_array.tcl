# =============================================================================
# alyra_array.tcl    ALYRA array core from its drawn leaves
# =============================================================================
# Run from the project root after the leaves are drawn; the core is written to
# build/layout. The core's frame is the replica column's, which is the bit
# column's. Every offset is read back from the leaves' bounding boxes and
# pins, so that the driver stacks can change height without an edit here.

set here [file dirname [file normalize [info script]]]
set out [file normalize build/layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain alyra_array.mag alyra_array.gds] { file delete $old }
source [file join $here alyra_draw.tcl]
units microns

set columns 12

# -----------------------------------------------------------------------------
# Leaf geometry
# -----------------------------------------------------------------------------

proc bounds {cell} {
    load $cell
    select top cell
    return [box values]
}

# findlabel leaves the box where it was when the label is missing
proc pin_box {cell name} {
    set frame [bounds $cell]
    findlabel $name
    set rect [box values]
    if {$rect eq $frame} { error "$cell has no pin $name" }
    return $rect
}

proc centre_y {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc centre_x {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

lassign [bounds alyra_replica_column] rc_x1 rc_y1 rc_x2 rc_y2
lassign [bounds alyra_column] col_x1 col_y1 col_x2 col_y2
lassign [bounds alyra_replica_row] rr_x1 rr_y1 rr_x2 rr_y2
lassign [bounds alyra_decoder_proc] ps_x1 ps_y1 ps_x2 ps_y2
lassign [bounds alyra_decoder_dp] ds_x1 ds_y1 ds_x2 ds_y2
set pitch [expr {$col_x2 - $col_x1}]

set column_pins {}
foreach name {pre_p_b write read pre_d_b capture din proc_dout dp_dout vdd vss} {
    dict set column_pins $name [pin_box alyra_column $name]
}
set replica_pins {}
foreach name {rwl_replica done vdd vss wl0 rwl0} {
    dict set replica_pins $name [pin_box alyra_replica_column $name]
}
set row_pins {}
foreach name {rwl_replica enable vdd vss} {
    dict set row_pins $name [pin_box alyra_replica_row $name]
}
set proc_pins {}
foreach name {wl0 addr0 addr1 addr2 addr3 enable vdd vss} {
    dict set proc_pins $name [pin_box alyra_decoder_proc $name]
}
set dp_pins {}
foreach name {rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 addr0 addr1 addr2 addr3 enable vdd vss} {
    dict set dp_pins $name [pin_box alyra_decoder_dp $name]
}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
# The replica column sits at the origin and the columns abut its right edge.
# The processor stack's right edge meets the replica column's left edge, its
# wl0 output on the replica column's wl0 band. The replica row's rwl_replica
# band meets the replica column's on its right edge. The datapath stack's
# rwl0 output is level with the replica column's rwl0 band, and its left edge
# clears the replica row's driver, which ends past the last column; the rwl
# bands are carried across the gap.

load alyra_array

proc place {cell name x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

place alyra_replica_column xreplica_column 0 0

set x0 $rc_x2
for {set column 0} {$column < $columns} {incr column} {
    place alyra_column xcolumn$column [expr {$x0 + $column * $pitch - $col_x1}] 0
}
set x_end [expr {$x0 + $columns * $pitch}]

set column_band [dict get $replica_pins rwl_replica]
set row_band [dict get $row_pins rwl_replica]
set row_x [expr {[lindex $column_band 2] - [lindex $row_band 0]}]
set row_y [expr {[centre_y $column_band] - [centre_y $row_band]}]
place alyra_replica_row xreplica_row $row_x $row_y

set proc_x [expr {$rc_x1 - $ps_x2}]
set proc_y [expr {[centre_y [dict get $replica_pins wl0]] - [centre_y [dict get $proc_pins wl0]]}]
place alyra_decoder_proc xdecoder_proc $proc_x $proc_y

# 3 um holds the four Metal2 tracks of the gap
set gap_x [expr {max($x_end, $row_x + $rr_x2)}]
set dp_x [expr {$gap_x + 3.00 - $ds_x1}]
set dp_y [expr {[centre_y [dict get $replica_pins rwl0]] - [centre_y [dict get $dp_pins rwl0]]}]
place alyra_decoder_dp xdecoder_dp $dp_x $dp_y

# leaf pins in the core frame
proc at {pins name dx dy} {
    lassign [dict get $pins $name] x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc column_pin {name column} {
    global column_pins x0 pitch col_x1
    return [at $column_pins $name [expr {$x0 + $column * $pitch - $col_x1}] 0]
}

# a port drawn over a leaf's own pin
proc repin {name layer rect} {
    lassign $rect x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# horizontal Metal3 line 0.30 um tall
proc m3row {y x1 x2} {
    rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

set bottom $col_y1
set top [expr {max($ds_y2 + $dp_y, $rr_y2 + $row_y)}]

# -----------------------------------------------------------------------------
# Datapath word lines across the gap
# -----------------------------------------------------------------------------

for {set row 0} {$row < 16} {incr row} {
    lassign [at $dp_pins rwl$row $dp_x $dp_y] x1 y1 x2 y2
    rect metal1 [expr {$x_end - 0.10}] $y1 [expr {$x1 + 0.10}] $y2
}

# -----------------------------------------------------------------------------
# Processor lines down to the bottom edge
# -----------------------------------------------------------------------------
# Under the replica column, which has no processor periphery: each band of
# column 0 is carried left to its own Metal2 track.

set track $x0
foreach name {pre_p_b write read} {
    set track [expr {$track - 0.80}]
    set y [centre_y [column_pin $name 0]]
    band $y [expr {$track - 0.15}] [expr {$x0 + 0.10}]
    via $track $y
    m2col $track $bottom [expr {$y + 0.15}]
    pin $name metal2 [expr {$track - 0.10}] $bottom [expr {$track + 0.10}] [expr {$bottom + 0.30}]
}

for {set column 0} {$column < $columns} {incr column} {
    repin din$column metal2 [column_pin din $column]
    repin proc_dout$column metal2 [column_pin proc_dout $column]
}

foreach {port name} {paddr0 addr0 paddr1 addr1 paddr2 addr2 paddr3 addr3 penable enable} {
    repin $port metal2 [at $proc_pins $name $proc_x $proc_y]
}

# -----------------------------------------------------------------------------
# Supplies at the processor end
# -----------------------------------------------------------------------------
# The replica column's vss and vdd tracks continue down past the columns'
# bottom edge, where a Metal3 pair joins every column's supply pins, and on
# to a second pair below the processor stack, which joins the stack's own
# supply tracks.

set vss_x [centre_x [dict get $replica_pins vss]]
set vdd_x [centre_x [dict get $replica_pins vdd]]
set column_vss [expr {$bottom - 0.50}]
set column_vdd [expr {$bottom - 1.10}]
set stack_bottom [expr {$ps_y1 + $proc_y}]
set stack_vdd [expr {$stack_bottom - 0.50}]
set stack_vss [expr {$stack_bottom - 1.10}]

m2col $vss_x [expr {min($stack_vss, $column_vss) - 0.15}] [expr {$rc_y1 + 0.30}]
m2col $vdd_x [expr {min($stack_vdd, $column_vdd) - 0.15}] [expr {$rc_y1 + 0.30}]
m3row $column_vss $vss_x [centre_x [column_pin vss [expr {$columns - 1}]]]
m3row $column_vdd $vdd_x [centre_x [column_pin vdd [expr {$columns - 1}]]]
via2 $vss_x $column_vss
via2 $vdd_x $column_vdd
for {set column 0} {$column < $columns} {incr column} {
    foreach {name y} [list vss $column_vss vdd $column_vdd] {
        set x [centre_x [column_pin $name $column]]
        m2col $x [expr {$y - 0.15}] [expr {$bottom + 0.20}]
        via2 $x $y
    }
}

foreach {name y} [list vss $stack_vss vdd $stack_vdd] {
    lassign [at $proc_pins $name $proc_x $proc_y] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    m2col $x [expr {$y - 0.15}] [expr {$y1 + 0.10}]
    via2 $x $y
    m3row $y $x [set ${name}_x]
    via2 [set ${name}_x] $y
}
pin vss metal3 [expr {$vss_x - 0.10}] [expr {$stack_vss - 0.15}] [expr {$vss_x + 0.10}] [expr {$stack_vss + 0.15}]
pin vdd metal3 [expr {$vdd_x - 0.10}] [expr {$stack_vdd - 0.15}] [expr {$vdd_x + 0.10}] [expr {$stack_vdd + 0.15}]

# -----------------------------------------------------------------------------
# Datapath outputs over the replica row
# -----------------------------------------------------------------------------
# Metal4 is free in every leaf, so each dp_dout climbs on it from its
# column's top edge.

for {set column 0} {$column < $columns} {incr column} {
    lassign [column_pin dp_dout $column] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {$y2 - 0.25}]
    via2 $x $y
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via3 $x $y
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $top
    pin dp_dout$column metal4 [expr {$x - 0.15}] [expr {$top - 0.30}] [expr {$x + 0.15}] $top
}

# -----------------------------------------------------------------------------
# Datapath lines in the gap
# -----------------------------------------------------------------------------
# Metal2 tracks between the replica row's end and the datapath stack, left to
# right: vss, vdd, capture and pre_d_b. pre_d_b and capture come off the last
# column's bands; vss and vdd join the replica row's straps to the stack's
# supply tracks over its top edge.

set row_end [expr {$row_x + $rr_x2}]
set gap_vss [expr {$row_end + 0.50}]
set gap_vdd [expr {$row_end + 1.10}]
set gap_capture [expr {$row_end + 1.70}]
set gap_pre [expr {$row_end + 2.30}]

set y [centre_y [column_pin pre_d_b [expr {$columns - 1}]]]
band $y [expr {$x_end - 0.10}] [expr {$gap_pre + 0.15}]
via $gap_pre $y
m2col $gap_pre [expr {$y - 0.15}] $top
pin pre_d_b metal2 [expr {$gap_pre - 0.10}] [expr {$top - 0.30}] [expr {$gap_pre + 0.10}] $top

set y [centre_y [column_pin capture [expr {$columns - 1}]]]
rect metal3 [expr {$x_end - 0.10}] [expr {$y - 0.13}] [expr {$gap_capture + 0.15}] [expr {$y + 0.13}]
via2 $gap_capture $y
m2col $gap_capture [expr {$y - 0.15}] $top
pin capture metal2 [expr {$gap_capture - 0.10}] [expr {$top - 0.30}] [expr {$gap_capture + 0.10}] $top

set top_enable [expr {$top + 0.40}]
set top_vdd [expr {$top + 1.00}]
set top_vss [expr {$top + 1.60}]

foreach {name x y_top} [list vss $gap_vss $top_vss vdd $gap_vdd $top_vdd] {
    set y [centre_y [at $row_pins $name $row_x $row_y]]
    rect metal3 [expr {$row_end - 0.10}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    via2 $x $y
    m2col $x [expr {$y - 0.15}] [expr {$y_top + 0.15}]
    via2 $x $y_top
    lassign [at $dp_pins $name $dp_x $dp_y] x1 y1 x2 y2
    set xs [expr {($x1 + $x2) / 2.0}]
    m2col $xs [expr {$y1 + 0.10}] [expr {$y_top + 0.15}]
    via2 $xs $y_top
    m3row $y_top $x $xs
}

# replica row's vdd strap onto the replica column's vdd track
set y [centre_y [at $row_pins vdd $row_x $row_y]]
rect metal3 [expr {$vdd_x - 0.15}] [expr {$y - 0.13}] [expr {$row_x + 0.10}] [expr {$y + 0.13}]
via2 $vdd_x $y

# -----------------------------------------------------------------------------
# Datapath enable, addresses and done
# -----------------------------------------------------------------------------
# One Metal3 line over the top edge joins the replica driver's enable to the
# stack's.

lassign [at $row_pins enable $row_x $row_y] x1 y1 x2 y2
set x_row_enable [expr {($x1 + $x2) / 2.0}]
m2col $x_row_enable [expr {$y2 - 0.10}] [expr {$top_enable + 0.15}]
via2 $x_row_enable $top_enable
lassign [at $dp_pins enable $dp_x $dp_y] x1 y1 x2 y2
set x_dp_enable [expr {($x1 + $x2) / 2.0}]
m2col $x_dp_enable [expr {$y1 + 0.10}] [expr {$top_enable + 0.15}]
via2 $x_dp_enable $top_enable
m3row $top_enable $x_row_enable $x_dp_enable
pin denable metal2 [expr {$x_row_enable - 0.10}] [expr {$top - 0.30}] [expr {$x_row_enable + 0.10}] $top

foreach {port name} {daddr0 addr0 daddr1 addr1 daddr2 addr2 daddr3 addr3} {
    repin $port metal2 [at $dp_pins $name $dp_x $dp_y]
}
repin done metal2 [dict get $replica_pins done]

save alyra_array
gds write alyra_array
quit -noprompt
