# ---------------------------------------------------------------------------
# lna_esd.tcl  dual ESD diodes from one pad to both rails
# ---------------------------------------------------------------------------
# Run by the Makefile in build/layout; writes lna_esd.mag, lna_esd.magic.gds
# and lna_esd.lef.
# Floorplan, left to right: diodevdd_2kv mirrored (DUP), diodevss_2kv
# (DDOWN), so that both pad bars meet in the middle. VDD leaves on the left
# bar, VSS on the right; each cell's guard ring reaches the far rail on a
# Metal2 strap along the top (VDD) or the bottom (VSS) edge.
# All coordinates in um, origin at the lower-left corner.
#
# Both diodes are the kit's own cells from sg13g2_pr.gds, read unchanged
# after gds readonly. Magic extracts no ESD diode, so the configuration
# signs off on spice/lna_esd_extracted.spice for this cell.

snap internal
units microns

# Start from an empty cell: load would read the last run's lna_esd.mag
file delete -force lna_esd.mag

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load lna_esd
select top cell
box 0 0 0 0

# ---------------------------------------------------------------------------
# Procs
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] procs.tcl]

# Via stack from Metal2 up to TopMetal1 over one rectangle
proc stack {x1 y1 x2 y2} {
    foreach type {via2 via3 via4} {
        via $type [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    via via5 [expr {$x1 + 0.45}] [expr {$y1 + 0.45}] [expr {$x2 - 0.45}] [expr {$y2 - 0.45}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The kit's cells are 9.72 by 37.05 um, with Metal2 terminal bars of 3.6 um
# standing 2.12 um out of both sides. The gap of 0.64 um between the two
# cells lines their pad bars up exactly; it keeps NW.f (0.24) from DUP's
# ptap ring to DDOWN's well.

set cell_width    9.72
set cell_height   37.05
set overhang      2.12              ;# terminal bar beyond the cell edge
set bar_width     3.6

set up_x          1.22              ;# DUP's left edge, mirrored
set down_x        11.58             ;# DDOWN's left edge
set width         [expr {$down_x + $cell_width + 1.26}]
set height        $cell_height

set pad_x         [list [expr {$down_x - $overhang}] [expr {$down_x - $overhang + $bar_width}]]
set pad_y         {7.745 29.315}    ;# union of both cells' pad bars
set vdd_x         {0.0 3.6}         ;# DUP's VDD bar
set vdd_y         {3.735 33.335}
set vss_x         [list [expr {$width - $bar_width}] $width]
set vss_y         {3.725 33.325}    ;# DDOWN's VSS bar

set ring_width    1.35              ;# both cells' outer Metal1 ring

# Straps: the kit rates these cells for 2 kV (by name) but gives no pulse
# current for its metals, nor a discharge model; a 2 kV human-body zap
# through its 1.5 kohm would peak at 1.3 A. So keep every strap no weaker
# than the kit cell that it serves: each terminal bar (3.6 um of Metal2) is
# carried up to TopMetal1 at its full width and length, with at least as
# many cuts a level as the 72 Via1 that join the cell's own anode (315 on
# PAD, 427 on VDD and VSS; 72 and 102 TopVia1). The ring straps along the
# edges are as wide as the 1.35 um rings that they feed.

# ---------------------------------------------------------------------------
# Diodes
# ---------------------------------------------------------------------------

getcell diodevdd_2kv h child 0 0 parent [expr {$up_x + $cell_width}]um 0um
identify DUP
getcell diodevss_2kv   child 0 0 parent ${down_x}um 0um
identify DDOWN

# ---------------------------------------------------------------------------
# PAD
# ---------------------------------------------------------------------------
# Fill the 10 nm step between the two cells' pad bars; stack to TopMetal1

lassign $pad_x x1 x2
lassign $pad_y y1 y2
rect metal2 $x1 $y1 $x2 $y2
stack $x1 $y1 $x2 $y2
pin PAD metal6 $x1 $y1 $x2 $y2

# ---------------------------------------------------------------------------
# VDD: DUP's bar, and DDOWN's ntap ring along the top edge
# ---------------------------------------------------------------------------

lassign $vdd_x x1 x2
lassign $vdd_y y1 y2
set top_y1 [expr {$height - $ring_width}]
rect metal2 $x1 $y1 $x2 $height
rect metal2 $x1 $top_y1 [expr {$down_x + $cell_width}] $height
via via1 [expr {$down_x + 0.3}] [expr {$top_y1 + 0.3}] \
         [expr {$down_x + $cell_width - 0.3}] [expr {$height - 0.3}]
stack $x1 $y1 $x2 $y2
pin VDD metal6 $x1 $y1 $x2 $y2

# ---------------------------------------------------------------------------
# VSS: DDOWN's bar, and DUP's ptap ring along the bottom edge
# ---------------------------------------------------------------------------

lassign $vss_x x1 x2
lassign $vss_y y1 y2
rect metal2 $x1 0.0 $x2 $y2
rect metal2 $up_x 0.0 $x2 $ring_width
via via1 [expr {$up_x + 0.3}] 0.3 [expr {$up_x + $cell_width - 0.3}] [expr {$ring_width - 0.3}]
stack $x1 $y1 $x2 $y2
pin VSS metal6 $x1 $y1 $x2 $y2

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------

select top cell
writeall force lna_esd
save lna_esd
gds write lna_esd.magic.gds
lef write lna_esd -hide
quit -noprompt
