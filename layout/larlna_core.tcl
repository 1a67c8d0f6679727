# ---------------------------------------------------------------------------
# larlna_core.tcl  places and joins the three drawn leaves
# ---------------------------------------------------------------------------
# Run by make in build/layout after the leaves; writes larlna_core.mag,
# larlna_core.magic.gds and larlna_core.lef. The stage sits bottom left, the
# buffer bottom right and the trim ladder on top, with LADB and COL rising
# between them, a VSS bar along the bottom edge, where E, COL and LT leave
# for the coils, and a VSS column up the right edge. The one VSS pin sits on
# the column where both bypasses return, beside the buffer's damping
# resistor; the one VCC pin sits on the buffer's supply header.
# Coordinates in um, origin at the lower-left corner.

snap internal
units microns

file delete -force larlna_core.mag
load larlna_core
select top cell
box 0 0 0 0

# ---------------------------------------------------------------------------
# Procs
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] procs.tcl]

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc place {cell name x y} {
    box $x $y $x $y
    getcell $cell child ll parent ${x}um ${y}um
    identify $name
    select clear
}

# The child's origin, not its lower-left corner, at x y
proc place_origin {cell name x y} {
    box $x $y $x $y
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Leaf port places are those of the leaf scripts, in leaf coordinates.

set bar_top     6.0      ;# VSS bar, Metal1, y 0 to 6
set row_y       7.0      ;# stage and buffer bottom edges
set stage_x     0.0
set buffer_x    103.5    ;# after the COL riser at x 100.5 to 102.5
set trim_x      81.0     ;# trim origin; its fixed switch reaches left to x 3.5
set trim_y      206.0    ;# 4 um over the buffer's top edge (195)
set edge_x      259.0    ;# right edge, after the VSS column
set column_x    249.0    ;# VSS column, x 249 to the edge
set column_top  224.0    ;# over the trim's VSS strap (trim y 2 to 16.75)

# ---------------------------------------------------------------------------
# Leaves
# ---------------------------------------------------------------------------

gds readonly true
load lna_stage
load lna_buffer
load lna_trim
load larlna_core

place lna_stage  XSTAGE  $stage_x  $row_y
place lna_buffer XBUFFER $buffer_x $row_y
place_origin lna_trim XTRIM $trim_x $trim_y

# ---------------------------------------------------------------------------
# VSS
# ---------------------------------------------------------------------------
# Both damping resistors return into a 10 um column up the right edge on
# every level, the buffer's under the VSS pin and the trim's strap onto its
# top, so that each bypass closes on the pin where the load returns. A
# Metal1 bar under both rows takes the stage's and the buffer's VSS; only
# RE's current (6 mA) enters it, and reaches the pin along the bar's upper
# levels and a plate under the buffer, then up the column.

rect metal1 0 0 $edge_x $bar_top

# Stage VSS strap (x 57.35 to 58.85) down to the bar
rect metal1 57.35 $bar_top 58.85 $row_y

# Buffer VSS strap (Metal2, x 41.85 to 70) down through Via1
set buffer_vss_x1 [expr {$buffer_x + 41.85}]
set buffer_vss_x2 [expr {$buffer_x + 70.0}]
rect metal2 $buffer_vss_x1 1.0 $buffer_vss_x2 $row_y
via  via1   [expr {$buffer_vss_x1 + 0.3}] 1.3 [expr {$buffer_vss_x2 - 0.3}] 5.4

# Bar on every level from the buffer strap to the edge, and a plate under
# the buffer's empty lower right (buffer x 72.5 up, y to 13)
set plate_x1 [expr {$buffer_x + 72.5}]
set plate_y2 20.0
foreach layer {metal2 metal3 metal4 metal5} {
    rect $layer $buffer_vss_x1 0 $edge_x $bar_top
    rect $layer $plate_x1 0 $edge_x $plate_y2
}
rect metal1 $plate_x1 0 $edge_x $plate_y2
rect metal6 $buffer_vss_x1 0 $edge_x [expr {$bar_top - 0.4}]
rect metal6 $plate_x1 0 $edge_x $plate_y2
foreach type {via2 via3 via4} {
    via $type [expr {$buffer_vss_x1 + 0.3}] 0.3 [expr {$edge_x - 0.3}] [expr {$bar_top - 0.3}]
}
via  via5   [expr {$buffer_vss_x1 + 0.6}] 0.6 [expr {$edge_x - 0.6}] [expr {$bar_top - 1.0}]
foreach type {via1 via2 via3 via4} {
    via $type [expr {$plate_x1 + 0.3}] 0.3 [expr {$edge_x - 0.3}] [expr {$plate_y2 - 0.3}]
}
via  via5   [expr {$plate_x1 + 0.6}] 0.6 [expr {$edge_x - 0.6}] [expr {$plate_y2 - 0.6}]

# Column: Metal1 to Metal3 and TopMetal1 all the way, Metal4 and Metal5
# broken where OUT (Metal5, y 75 to 105) crosses, to keep OUT's load small;
# narrowed to x 254.6 beside the buffer's DAMPV pad (y 195 to 201.7)
set out_y1     [expr {$row_y + 68.0}]
set out_y2     [expr {$row_y + 98.0}]
set pad_y1     194.5
set pad_y2     [expr {$row_y + 195.5}]
set narrow_x   254.6
foreach {y1 y2 x1} [list 0 $pad_y1 $column_x  $pad_y1 $pad_y2 $narrow_x \
                         $pad_y2 $column_top $column_x] {
    foreach layer {metal1 metal2 metal3 metal6} {
        rect $layer $x1 $y1 $edge_x $y2
    }
    foreach layer {metal4 metal5} {
        if {$y2 <= $out_y1 || $y1 >= $out_y2} {
            rect $layer $x1 $y1 $edge_x $y2
        } else {
            rect $layer $x1 $y1 $edge_x [expr {$out_y1 - 0.5}]
            rect $layer $x1 [expr {$out_y2 + 0.5}] $edge_x $y2
        }
    }
}

# Via stacks every 30 um up the column, none under OUT
for {set y 22.0} {$y < $column_top - 4.0} {set y [expr {$y + 30.0}]} {
    if {$y + 4.0 > $out_y1 - 0.5 && $y < $out_y2 + 0.5} continue
    if {$y + 4.0 > $pad_y1 && $y < $pad_y2} continue
    foreach type {via1 via2 via3 via4} {
        via $type [expr {$column_x + 0.3}] $y [expr {$edge_x - 0.3}] [expr {$y + 4.0}]
    }
    via via5 [expr {$column_x + 0.6}] [expr {$y + 0.3}] [expr {$edge_x - 0.6}] [expr {$y + 3.7}]
}

# Trim rail (Metal1, y 0 to 2 of the trim) out to the column
set rail_y1 $trim_y
set rail_y2 [expr {$trim_y + 2.0}]
rect metal1 [expr {$trim_x + 153.0}] $rail_y1 $column_x $rail_y2

# Trim's bypass strap (trim y 2 to 16.75) on to the column, every level
set strap_y1 [expr {$trim_y + 2.0}]
set strap_y2 [expr {$trim_y + 16.75}]
set strap_x1 [expr {$trim_x + 153.0}]
foreach layer {metal1 metal2 metal3 metal4 metal5} {
    rect $layer $strap_x1 $strap_y1 $column_x $strap_y2
}
rect metal6 $strap_x1 $strap_y1 $column_x [expr {$strap_y2 - 0.4}]
foreach type {via1 via2 via3 via4} {
    via $type [expr {$strap_x1 + 0.8}] [expr {$strap_y1 + 0.3}] [expr {$edge_x - 0.3}] [expr {$strap_y2 - 0.3}]
}
via via5 [expr {$strap_x1 + 1.0}] [expr {$strap_y1 + 0.6}] [expr {$edge_x - 0.6}] [expr {$strap_y2 - 1.0}]

# ---------------------------------------------------------------------------
# LADB, trim to stage
# ---------------------------------------------------------------------------
# The stage's LADB column reaches its top edge (y 52.2) on Metal2 to
# TopMetal1 (x 84 to 99.5), and the trim's LADB strap its bottom edge on
# Metal5 and TopMetal1 (trim x 9.4 to 46.6). A TopMetal1 riser, 12 um wide,
# joins them: about 0.3 ohm for 9.5 mA. Keep it narrow and on TopMetal1
# alone: LADB's capacitance to the substrate sits at the cold end of Lch, in
# series resonance with it above the band, and a 29 um riser of Metal5 and
# TopMetal1 cost 0.5 dB of S21.

set ladb_x1 86.0
set ladb_x2 98.0
set stage_top [expr {$row_y + 52.2}]
set riser_top [expr {$trim_y + 8.0}]
rect metal6 $ladb_x1 $stage_top $ladb_x2 $riser_top

# ---------------------------------------------------------------------------
# PDB, trim to buffer
# ---------------------------------------------------------------------------
# Logic only: from the trim's bottom edge (trim x -4.5 to -3.9) down on
# Metal3 under the LADB riser, then right onto the buffer's PDB track at its
# left edge (buffer y 64.2 to 64.9), under COL's Metal5 riser.

set pdb_x1 [expr {$trim_x - 4.5}]
set pdb_x2 [expr {$trim_x - 3.9}]
set pdb_y1 [expr {$row_y + 64.2}]
set pdb_y2 [expr {$row_y + 64.9}]
rect metal3 $pdb_x1 $pdb_y1 $pdb_x2 [expr {$trim_y + 0.5}]
rect metal3 $pdb_x1 $pdb_y1 [expr {$buffer_x + 1.0}] $pdb_y2

# ---------------------------------------------------------------------------
# COL, stage to buffer
# ---------------------------------------------------------------------------
# RF current only: the DC path of Q1 is the off-core choke at the bottom
# edge. A 2 um Metal5 riser joins the stage's right-edge COL (y 13 to 19)
# to the buffer's left-edge COL (y 102 to 110).

set col_y1 [expr {$row_y + 13.0}]
set col_y2 [expr {$row_y + 110.0}]
rect metal5 100.5 $col_y1 102.5 $col_y2
rect metal5 100.5 [expr {$row_y + 102.0}] [expr {$buffer_x + 1.0}] $col_y2

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
# Coil pins run from the stage's bottom edge across the VSS bar to the core
# edge; each keeps its leaf layer, so none touches the Metal1 bar.

set stage_bottom $row_y
rect metal3 59.575 0 74.375 $stage_bottom
rect metal3 77.0   0 83.0   $stage_bottom
rect metal2 88.07  0 99.93  $stage_bottom

rect metal5 [expr {$buffer_x + 144.0}] $out_y1 $edge_x $out_y2

set top [expr {$trim_y + 216.0}]

# Ports in the schematic's order
pin IN    metal5 0.0    [expr {$row_y + 20.0}] 1.0     [expr {$row_y + 32.0}]
pin OUT   metal5 [expr {$edge_x - 1.0}] $out_y1 $edge_x $out_y2
# VCC on the buffer's TopMetal1 plate over the header's sources (buffer x
# 0.5 to 30.3, y 62.5 to 95), where the supply enters; the header feeds
# Q2's collector (VCCB)
set header_x [expr {$buffer_x + 0.5}]
set header_y [expr {$row_y + 62.5}]
pin VCC   metal6 $header_x $header_y [expr {$header_x + 29.8}] [expr {$header_y + 32.5}]
pin VCCL  metal6 $trim_x [expr {$top - 6.0}] [expr {$trim_x + 90.0}] $top
# VSS on the column's TopMetal1 from the buffer's damping resistor up to the
# trim's strap, so that both bypasses return onto the pin
pin VSS   metal6 $column_x [expr {$row_y + 170.0}] $edge_x $strap_y1
pin E     metal3 59.575 0 74.375 1.0
pin COL   metal3 77.0   0 83.0   1.0
pin LT    metal2 88.07  0 99.93  1.0
foreach bit {0 1 2 3} {
    set x [expr {$trim_x + 99.85 + 4.0 * $bit}]
    pin CODE$bit metal2 $x [expr {$top - 3.81}] [expr {$x + 0.3}] $top
}
# PD beside CODE3, at the trim's PD pin
set x [expr {$trim_x + 115.85}]
pin PD    metal2 $x [expr {$top - 3.81}] [expr {$x + 0.3}] $top

# Inner nets that a bench probes, labelled here under their flat names so
# that they keep them whatever the extraction makes of the buffer's own
# labels
set e2_x [expr {$buffer_x + 56.0}]
set e2_y [expr {$row_y + 115.6}]
rect  metal3 $e2_x $e2_y [expr {$e2_x + 1.0}] [expr {$e2_y + 1.4}]
label XBUFFER_E2 c metal3
set vccb_x [expr {$buffer_x + 45.0}]
set vccb_y [expr {$row_y + 118.2}]
rect  metal3 $vccb_x $vccb_y [expr {$vccb_x + 1.0}] [expr {$vccb_y + 1.4}]
label XBUFFER_VCCB c metal3

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------

# Save the core alone: a writeall would rewrite the leaves' .mag files, and a
# rerun that read them back extracted the trim's NMOS 1 % small
select top cell
save larlna_core
gds write larlna_core.magic.gds

# Abstract for the chip's floorplan: pins as labelled, all else obstruction
lef write larlna_core.lef -hide
quit -noprompt
