# ---------------------------------------------------------------------------
# lna_stage.tcl  common-emitter gain stage of the larlna core
# ---------------------------------------------------------------------------
# Run by make in build/layout; writes lna_stage.mag and lna_stage.magic.gds.
# Left to right: CIN (IN on Metal5, B on TopMetal1), the B stack and RB,
# Q1A over Q1B in one ptap ring, the COL bus, RD, then RC with LT down to the
# bottom edge and LADB up to the top edge. COL reaches the right edge on
# Metal5 over the LADB strap: the LADB-RC-LT chain spans the cell, so some
# net must cross it, and its DC end is the quiet one to cross.
# Coordinates in um, origin at the bottom-left corner.

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Move an instance so that its bounding-box centre lands on (x, y)
proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

set width     100.5  ;# right edge
set height    52.2   ;# top edge

set q_x       60.5   ;# Q1 origin x, first emitter
set qa_y      10.96  ;# Q1A origin y, emitter band centre
set qb_y      5.2    ;# Q1B origin y, mirrored; rings shared at qa_y - 5.76

set cin_x     28.1   ;# CIN centre, right edge at 50.6 under the B stack
set cin_y     26.1
set rb_x      53.9   ;# RB centre, upright
set rb_y1     10.01  ;# RB body's lower end, over the B stack
set rb_w      5.0
set rb_len    8.51
set rb_y      [expr {$rb_y1 + $rb_len / 2}]
set rd_x      85.6   ;# RD centre, turned 90
set rd_y      2.68
set rc_x      94.0   ;# RC centre, upright
set rc_y      8.5

set feed_x1   52.0   ;# B stack to TopMetal1, 0.8 um from CIN's Metal5
set feed_x2   59.3   ;# 0.275 um short of Q1's Metal2 and Metal3
set feed_y1   1.0
set feed_y2   9.96   ;# RB's lower end
set bus_x1    77.0   ;# COL bus on Metal3
set bus_x2    83.0
set col_y1    13.0   ;# COL to the right edge on Metal5
set col_y2    19.0
set ladb_x1   91.0   ;# LADB pin on Metal2
set ladb_x2   97.0
set column_x1 90.0   ;# LADB column, Metal3 to TopMetal1; narrow, as LADB's area costs S21
set column_x2 99.5   ;# 1 um short of the core's COL riser
set column_y  20.0   ;# Metal5 and TopMetal1 from 1 um over COL's Metal5

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Start from nothing: a stale lna_stage.mag would be read back
file delete -force lna_stage.mag

# Spend the first gencell of the session on a scratch cell: it draws nothing
load lna_stage_scratch
magic::gencell sg13g2::rsil scratch w 1 l 1 m 1 nx 1 bar 0 guard 0

gds readonly true
gds read npn13G2_nx8.gds
load lna_stage

getcell npn13G2_nx8   child 0 0 parent ${q_x}um ${qa_y}um
identify q1a
getcell npn13G2_nx8 v child 0 0 parent ${q_x}um ${qb_y}um
identify q1b

# Raise the generator's 30 um MIM limit; the deck allows 5625 um2 (MIM.g)
magic::gencell sg13g2::cap_cmim cin w 45 l 45  m 1 wmax 50 lmax 50
# Draw RB's heads without the generator's Via1: the B stack lies over the
# lower head, which joins the base on Metal1 alone
magic::gencell sg13g2::rppd     rb  w $rb_w l $rb_len m 1 nx 1 bar 0 guard 0 vias 0
magic::gencell sg13g2::rppd     rd  w 1  l 2   m 1 nx 1 bar 0 guard 0
magic::gencell sg13g2::rsil     rc  w 12 l 6   m 1 nx 1 bar 0 guard 0

select cell rd
rotate 90
select clear

centre cin $cin_x $cin_y
centre rb  $rb_x  $rb_y
centre rd  $rd_x  $rd_y
centre rc  $rc_x  $rc_y

# ---------------------------------------------------------------------------
# Substrate ring
# ---------------------------------------------------------------------------
# Contact only the outer sides of the two PCell rings. The shared middle
# side stays bare so that the base fill crosses it on Metal1, and so does
# the left side over the span where RB's lower head joins the fill.

set ring_l [expr {$q_x - 3.15}]
set ring_r [expr {$q_x + 16.1}]
set ring_b [expr {$qb_y - 3.58}]
set ring_t [expr {$qa_y + 3.58}]

set gap_x1  [expr {$q_x - 0.975}]    ;# base strip ends, both halves
set gap_x2  [expr {$q_x + 13.925}]
set gap_y1  [expr {$qb_y + 1.02}]    ;# Q1B strip, lower edge
set gap_y2  [expr {$qa_y - 1.02}]    ;# Q1A strip, upper edge
set left_y1 [expr {$gap_y1 - 0.3}]   ;# left side bare from here
set left_y2 [expr {$gap_y2 + 0.3}]   ;# up to here

# Left side's diffusion whole, its contacts in two pieces
rect ptap $ring_l $ring_b [expr {$ring_l + 0.5}] $ring_t
foreach {x1 y1 x2 y2} [list \
        $ring_l $ring_b $ring_r [expr {$ring_b + 0.5}] \
        $ring_l [expr {$ring_t - 0.5}] $ring_r $ring_t \
        $ring_l $ring_b [expr {$ring_l + 0.5}] $left_y1 \
        $ring_l $left_y2 [expr {$ring_l + 0.5}] $ring_t \
        [expr {$ring_r - 0.5}] $ring_b $ring_r $ring_t] {
    rect ptap   $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect ptapc  [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] \
                [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
}

# VSS to the bottom edge
rect metal1 $ring_l 0 [expr {$ring_l + 1.5}] [expr {$ring_b + 0.5}]

# ---------------------------------------------------------------------------
# Base
# ---------------------------------------------------------------------------
# Fill the gap between the two base strips with Metal1, so that both strips
# are fed along their whole length, and cover the fill with a Metal2 strap on
# one Via1 array. The strap runs left over the bare middle of the ring into
# the B stack, which rises to CIN's TopMetal1 on full arrays at every level.

rect metal1 $gap_x1 $gap_y1 $gap_x2 $gap_y2
rect via1   [expr {$gap_x1 + 0.1}] [expr {$gap_y1 + 0.1}] \
            [expr {$gap_x2 - 0.1}] [expr {$gap_y2 - 0.1}]        ;# 217 cuts

# Strap 0.24 um from the emitter Metal2 of both halves: the strap is
# wide, so M2.e's 0.24 um applies, not M2.b's 0.21 um
rect metal2 $feed_x1 [expr {$gap_y1 + 0.005}] [expr {$gap_x2 + 0.025}] [expr {$gap_y2 - 0.005}]

# B stack up to the CIN top plate, 270 cuts at each level
foreach layer {metal2 metal3 metal4 metal5} {
    rect $layer $feed_x1 $feed_y1 $feed_x2 $feed_y2
}
foreach via {via2 via3 via4} {
    rect $via [expr {$feed_x1 + 0.1}] [expr {$feed_y1 + 0.1}] \
              [expr {$feed_x2 - 0.1}] [expr {$feed_y2 - 0.1}]
}

# TopVia1 0.5 um inside the TopMetal1 edge (TV1.c 0.42), 63 cuts
rect metal6 50.0 $feed_y1 $feed_x2 $feed_y2
rect via5   [expr {$feed_x1 + 0.5}] [expr {$feed_y1 + 0.5}] \
            [expr {$feed_x2 - 0.5}] [expr {$feed_y2 - 0.5}]

# RB ends: below, the lower head on Metal1 over the bare ring into the base
# fill; above, Via1 on the upper head, a Metal2 tab and a riser beside the
# body down to Q1A's collector strap, so that no COL metal lies over the body
set rb_l     [expr {$rb_x - $rb_w / 2 + 0.07}]   ;# head Via1 and Metal2 edges
set rb_r     [expr {$rb_x + $rb_w / 2 - 0.07}]
set rb_y2    [expr {$rb_y1 + $rb_len}]           ;# body's upper end
set riser_x1 [expr {$rb_x + $rb_w / 2 + 0.5}]
set riser_x2 [expr {$riser_x1 + 2.0}]

# Join the lower head to the fill on Metal1 alone: Magic finds no npn13G2
# base and hangs both bases on RB's lower end, so the whole feed then lies
# in the extracted base path, followed by RB's 14 head contacts.
rect metal1 [expr {$rb_x - $rb_w / 2 + 0.02}] $gap_y1 $gap_x1 $gap_y2

rect via1   $rb_l     [expr {$rb_y2 + 0.1}]  $rb_r     [expr {$rb_y2 + 0.38}]
rect metal2 $rb_l     [expr {$rb_y2 + 0.05}] $riser_x2 [expr {$rb_y2 + 1.05}]
rect metal2 $riser_x1 [expr {$qa_y + 1.02}]  $riser_x2 [expr {$rb_y2 + 1.05}]

# ---------------------------------------------------------------------------
# Collector
# ---------------------------------------------------------------------------
# Widen each collector strip outward in Metal1 for three rows of Via1. Q1A's
# strap is 4.9 um of Metal2 under 4.5 um of Metal3; Q1B's lies under the emitter
# plate, so it is Metal2 alone, widened down to the bottom margin. Both join
# the COL bus, which runs down to the bottom edge.

set ca1 [expr {$qa_y + 1.02}]
set ca2 [expr {$ca1 + 4.9}]   ;# under 5 um, so M2.f keeps 0.21 um
set cb1 0.4
set cb2 [expr {$qb_y - 1.02}]

# Strips grown 1.14 um away from the emitters, 0.48 um short of the ring
set strip_x1 [expr {$q_x - 0.925}]
set strip_x2 [expr {$q_x + 13.875}]
rect metal1 $strip_x1 [expr {$qa_y + 1.46}] $strip_x2 [expr {$qa_y + 2.6}]
rect metal1 $strip_x1 [expr {$qb_y - 2.6}]  $strip_x2 [expr {$qb_y - 1.46}]

# Via1 arrays 1.38 um tall: under 1.42 um they keep the 0.41 um pitch
rect via1 [expr {$strip_x1 + 0.1}] [expr {$qa_y + 1.12}] [expr {$strip_x2 - 0.1}] [expr {$qa_y + 2.5}]  ;# 108 cuts
rect via1 [expr {$strip_x1 + 0.1}] [expr {$qb_y - 2.5}]  [expr {$strip_x2 - 0.1}] [expr {$qb_y - 1.12}]  ;# 108 cuts

rect metal2 $riser_x1  $ca1 $bus_x2                $ca2
rect metal2 $strip_x1  $cb1 [expr {$rd_x - 1.055}] $cb2

# Metal3 over Q1A's strap, 0.6 um clear of the emitter plate (M3.f)
set ca3 [expr {$qa_y + 1.37}]
rect metal3 $strip_x1 $ca3 $bus_x1 $ca2
rect via2   [expr {$strip_x1 + 0.1}] [expr {$ca3 + 0.1}] [expr {$bus_x1 - 0.1}] [expr {$ca2 - 0.1}]  ;# 324 cuts
rect via2   [expr {$bus_x1 + 0.1}]   [expr {$ca1 + 0.1}] [expr {$bus_x2 - 0.1}] [expr {$ca2 - 0.1}]  ;# 120 cuts

rect metal3 $bus_x1 0 $bus_x2 $col_y2
rect via2   [expr {$bus_x1 + 0.1}] [expr {$cb1 + 0.1}] [expr {$bus_x2 - 0.1}] [expr {$cb2 - 0.1}]  ;# 96 cuts

# Metal4 beside the bus from the coil pin up, halving its 2.4 squares
rect metal4 $bus_x1 $cb1 $bus_x2 $col_y2
rect via3   [expr {$bus_x1 + 0.1}] [expr {$cb1 + 0.1}] \
            [expr {$bus_x2 - 0.1}] [expr {$col_y2 - 0.1}]

# COL up to Metal5 and out to the right edge
rect metal5 $bus_x1 $col_y1 $width  $col_y2
rect via4   [expr {$bus_x1 + 0.1}] [expr {$col_y1 + 0.1}] \
            [expr {$bus_x2 - 0.1}] [expr {$col_y2 - 0.1}]

# ---------------------------------------------------------------------------
# Emitter
# ---------------------------------------------------------------------------
# One Metal3 plate over both emitter bands, down to the bottom edge.

set ex1 [expr {$q_x - 0.925}]
set ex2 [expr {$q_x + 13.875}]

rect metal3 $ex1 0 $ex2 [expr {$qa_y + 0.77}]
rect via2   [expr {$ex1 + 0.1}] [expr {$qa_y - 0.685}] [expr {$ex2 - 0.1}] [expr {$qa_y + 0.67}]
rect via2   [expr {$ex1 + 0.1}] [expr {$qb_y - 0.67}]  [expr {$ex2 - 0.1}] [expr {$qb_y + 0.685}]

# ---------------------------------------------------------------------------
# RC and RD straps
# ---------------------------------------------------------------------------

set rc_l [expr {$rc_x - 5.93}]
set rc_r [expr {$rc_x + 5.93}]

rect metal2 $rc_l 0 $rc_r [expr {$rc_y - 3.055}]                          ;# LT
rect metal2 [expr {$rd_x + 1.055}] [expr {$rd_y - 0.43}] $rc_l [expr {$rd_y + 0.43}]

# RC carries the ladder's 9.5 mA: Metal1 past each head across RC's width
# with Via1 all along, a cut space clear of the generator's own Via1 rows
rect metal1 $rc_l [expr {$rc_y - 5.0}]   $rc_r [expr {$rc_y - 3.095}]
rect via1   [expr {$rc_l + 0.1}] [expr {$rc_y - 4.9}]  [expr {$rc_r - 0.1}] [expr {$rc_y - 3.52}]
rect metal1 $rc_l [expr {$rc_y + 3.095}] $rc_r [expr {$rc_y + 5.5}]
rect via1   [expr {$rc_l + 0.1}] [expr {$rc_y + 3.52}] [expr {$rc_r - 0.1}] [expr {$rc_y + 5.4}]

# LADB: Metal2 on RC's width and Metal3 on the column's up to the top edge;
# Metal4 to TopMetal1 from over COL's Metal5 up, which keeps COL's
# crossing over LADB on Metal5 over Metal3
set ladb_y1 [expr {$rc_y + 3.055}]
rect metal2 $rc_l      $ladb_y1  $rc_r      $height
rect metal3 $column_x1 $ladb_y1  $column_x2 $height
rect metal4 $column_x1 $column_y $column_x2 $height
rect metal5 $column_x1 $column_y $column_x2 $height
rect metal6 $column_x1 $column_y $column_x2 $height
rect via2   [expr {$rc_l + 0.1}]      [expr {$ladb_y1 + 0.5}]  [expr {$column_x2 - 0.1}] [expr {$height - 0.1}]
rect via3   [expr {$column_x1 + 0.1}] [expr {$column_y + 0.1}] [expr {$column_x2 - 0.1}] [expr {$height - 0.1}]
rect via4   [expr {$column_x1 + 0.1}] [expr {$column_y + 0.1}] [expr {$column_x2 - 0.1}] [expr {$height - 0.1}]
rect via5   [expr {$column_x1 + 0.5}] [expr {$column_y + 0.5}] [expr {$column_x2 - 0.5}] [expr {$height - 0.5}]

# ---------------------------------------------------------------------------
# Ports and labels
# ---------------------------------------------------------------------------

rect metal5 0 20.0 [expr {$cin_x - 22.0}] 32.0
pin IN   metal5 0                   20.0                 1.0                  32.0
pin COL  metal5 [expr {$width - 1}] $col_y1              $width               $col_y2
pin LT   metal2 $rc_l               0                    $rc_r                0.5
pin E    metal3 $ex1                0                    $ex2                 0.5
pin LADB metal2 $ladb_x1            [expr {$height - 0.5}] $ladb_x2           $height
pin VSS  metal1 $ring_l             0                    [expr {$ring_l + 1.5}] 0.5
pin COL  metal3 $bus_x1             0                    $bus_x2              0.5

box values 56.0um 5.0um 57.0um 5.5um
label B c metal2

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

# Drop the scratch cells so that writeall leaves only this hierarchy
foreach cell [cellname list topcells] {
    if {$cell ne "lna_stage"} {cellname delete $cell}
}

select top cell
writeall force
gds write lna_stage.magic.gds
quit -noprompt
