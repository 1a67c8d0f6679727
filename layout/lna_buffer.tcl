# ---------------------------------------------------------------------------
# lna_buffer.tcl  emitter-follower output buffer of larlna
# ---------------------------------------------------------------------------
# Run by the Makefile in build/layout; writes lna_buffer.mag and
# lna_buffer.magic.gds. All coordinates in um, cell origin lower left.
#
# Floorplan: bypass caps CBYP1 CBYP2 on top under the VCCB strap, with RDAMP
# past the right edge beside CBYP2 on the core's VSS column, COUT at the
# bottom right with OUT on the right edge, CC at the left with COL on the
# left edge, Q2 with its ptap ring between them, RE standing right of Q2
# with its E2 end at the emitter. The supply header fills the lower left:
# SHA and SHB in one VCC well under the VCC port, their gate inverter
# below them with PDB on the left edge, SHC and SHD in a second well under
# the inverter, and the VCCB column up the rows' right end into Q2's
# collector.

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Cut area with its two metals grown around it by margin
proc via {cut x1 y1 x2 y2 {margin 0.1}} {
    array set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6}}
    lassign $metals($cut) lower upper
    set upper_margin [expr {$cut eq "via5" ? 0.5 : $margin}]
    rect $lower [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect $upper [expr {$x1 - $upper_margin}] [expr {$y1 - $upper_margin}] \
                [expr {$x2 + $upper_margin}] [expr {$y2 + $upper_margin}]
    rect $cut $x1 $y1 $x2 $y2
}

# Via stack over one area, from cut level first to last (1 = Via1, 5 = TopVia1)
proc stack {first last x1 y1 x2 y2} {
    for {set level $first} {$level <= $last} {incr level} {
        via via$level $x1 $y1 $x2 $y2
    }
}

# Generated device centred on x y
proc device {name generator x y args} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    lassign [box values] left bottom right top
    move to [expr {$x - ($right - $left) / 2.0}]um [expr {$y - ($top - $bottom) / 2.0}]um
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
# Setup
# ---------------------------------------------------------------------------

gds readonly true
gds read npn13G2_nx6.gds

# Start from an empty cell, not from the last run's
file delete -force lna_buffer.mag
load lna_buffer
units microns
snap internal
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

set q_x 45.0                        ;# Q2 origin, middle of first emitter
set q_y 116.3

set rsil   {m 1 nx 1 bar 0 guard 0}
set rppd   {m 1 nx 1 bar 0 guard 0}
set cmim   {m 1 nx 1 wmax 75 lmax 75}

#      name   generator         x      y       size
device RE     sg13g2::rsil      66.0   60.35   w 8  l 112 {*}$rsil
device RTOP   sg13g2::rppd      39.5   117.0   w 1  l 3.2 {*}$rppd
device RBOT   sg13g2::rppd      37.0   105.7   w 0.62 l 18 {*}$rppd
device RDAMP  sg13g2::rsil      148.5  186.0   w 4  l 4   {*}$rsil
device CC     sg13g2::cap_cmim  10.0   106.0   w 16 l 16  {*}$cmim
device COUT   sg13g2::cap_cmim  108.0  83.9    w 70 l 70  {*}$cmim
device CBYP1  sg13g2::cap_cmim  35.8   156.6   w 70 l 70  {*}$cmim
device CBYP2  sg13g2::cap_cmim  108.0  156.6   w 70 l 70  {*}$cmim

box values 0 0 0 0
getcell npn13G2_nx6 child 0 0 parent ${q_x}um ${q_y}um
identify Q2
select clear

# Supply header and its inverter
set header_x        2.5             ;# left end of every row
set header_fingers  40
set header_length   [expr {0.83 * $header_fingers + 1.54}]
array set header_y  {A 74.0 B 86.0 C 32.0 D 44.0} ;# row centres, C and D under the inverter
set riser_x         {1.0 1.6}       ;# GB riser, Metal2
set column_x        {33.0 41.0}     ;# VCCB column
set drain_end       41.0            ;# drain straps' right end
set plate           {0.5 27.5 30.3 95.0}    ;# VCC, Metal4 to TopMetal1, under 30 um (Slt.c)
set inverter_x      8.0             ;# PG and NG gate
set nmos_y          57.5
set pmos_y          61.5
set pdb_y           {64.2 64.9}     ;# PDB track, Metal3, from the left edge
set gb_y            {59.3 59.9}     ;# GB, Metal2, output to the riser

foreach half {A B C D} {
    device SH$half sg13g2::sg13_hv_pmos [expr {$header_x + $header_length / 2.0}] \
        $header_y($half) w 7.5 l 0.45 nf $header_fingers m 1
}
device PG     sg13g2::sg13_hv_pmos  $inverter_x  $pmos_y  w 0.5 l 1    nf 1 m 1 viagate 0
device NG     sg13g2::sg13_hv_nmos  [expr {$inverter_x - 0.275}] $nmos_y \
                                    w 1   l 0.45 nf 1 m 1 botc 0 viagate 0

# ---------------------------------------------------------------------------
# Q2: ptap ring, collector, base, emitter
# ---------------------------------------------------------------------------
# Coordinates below are absolute, for Q2 at q_x q_y

# Contact the kit's bare ring (Activ and pSD drawn, no Cont). Keep each
# contact row 0.15 um short of the ring ends: Magic spreads the cuts to the
# ends of a row, past the Activ enclosure of a full-length one
rect ptap   41.85  113.17 57.4   113.67
rect ptap   41.85  119.38 57.4   119.88
rect ptap   41.85  113.17 42.35  119.88
rect ptap   56.9   113.17 57.4   119.88
rect ptapc  42.0   113.27 57.25  113.57
rect ptapc  42.0   119.48 57.25  119.78
rect ptapc  41.95  113.85 42.25  119.2
rect ptapc  57.0   113.85 57.3   119.2
rect m1     41.85  113.17 57.4   113.67
rect m1     41.85  119.38 57.4   119.88
rect m1     41.85  113.17 42.35  119.88
rect m1     56.9   113.17 57.4   119.88

# Collector: Metal1 grown over the strip up to the ring for three Via1 rows
# (66 cuts), stack to TopMetal1 over the ring, 0.7 um clear of the CBYP1
# plate (wide Metal5 space 0.6). Metal2 0.24 um over the emitter's (M2.e)
rect m1     44.1   117.32 55.15  119.1
via  via1   44.3   117.42 54.95  119.0
rect m2     44.2   117.31 55.1   120.6
rect m2     38.9   118.3  55.1   120.2
stack 2 4   44.5   117.9  54.8   120.2
via  via5   44.6   118.0  54.7   120.2

# Base: Metal1 grown below the strip for three Via1 rows, 0.22 um over
# the ring (M1.e); the Via1's metals 0.06 um around it keep M2.e's 0.24 um
# under the emitter's Metal2
rect m1     44.3   113.89 55.0   115.28
via  via1   44.5   113.95 54.8   115.18 0.06

# Emitter: Metal3 over the Metal2 strip, widened right of Q2 into a 16 x 5
# um stack beside COUT, clear of the collector stack
via  via2   44.3   115.7  55.0   116.87
rect m2     55.0   115.515 70.0  117.07
rect m2     55.6   114.3  70.0   118.3
rect m3     55.0   114.3  62.0   117.07
via  via2   56.0   114.5  69.7   118.1
stack 3 4   55.8   114.5  71.8   119.8
via  via5   57.5   115.0  71.3   119.3

# ---------------------------------------------------------------------------
# Supply header: SHA to SHD
# ---------------------------------------------------------------------------
# Drawn as the trim's switches. Even diffusion strips are sources (VCC)
# under a Metal3 strap in the upper half, odd strips drains (VCCB) under
# one in the lower half; the drain straps run right into the VCCB column.
# Gates are strapped on Metal1 at both ends of the fingers, out to the GB
# riser at the left.

set row_left   $header_x
set row_right  [expr {$header_x + $header_length}]
set nf         $header_fingers
lassign $riser_x r1 r2
lassign $plate plate_x1 plate_y1 plate_x2 plate_y2

foreach half {A B C D} {
    set y  $header_y($half)
    set cx [expr {$row_left + $header_length / 2.0}]

    # Gates: straps over the poly contacts, out to a Via1 on the riser
    set g2 [expr {$cx + ($nf - 1) * 0.415 + 0.215}]
    rect m1     $r1 [expr {$y + 3.865}] $g2 [expr {$y + 4.075}]
    rect m1     $r1 [expr {$y - 4.075}] $g2 [expr {$y - 3.865}]
    via  via1   [expr {$r1 + 0.1}] [expr {$y + 3.87}] [expr {$r2 - 0.1}] [expr {$y + 4.07}]
    via  via1   [expr {$r1 + 0.1}] [expr {$y - 4.07}] [expr {$r2 - 0.1}] [expr {$y - 3.87}]

    # Grow the generator's gate Metal2 to the minimum area
    for {set j 0} {$j < $nf} {incr j} {
        set gc [expr {$cx + ($j - ($nf - 1) / 2.0) * 0.83}]
        rect m2 [expr {$gc - 0.115}] [expr {$y + 3.825}] [expr {$gc + 0.115}] [expr {$y + 4.5}]
        rect m2 [expr {$gc - 0.115}] [expr {$y - 4.5}]   [expr {$gc + 0.115}] [expr {$y - 3.825}]
    }

    # Via2 on every diffusion strip's Metal2
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$cx + ($i - $nf / 2.0) * 0.83}]
        if {$i % 2 == 0} {
            rect via2 [expr {$sx - 0.1}] [expr {$y + 0.5}] [expr {$sx + 0.1}] [expr {$y + 3.5}]
        } else {
            rect via2 [expr {$sx - 0.1}] [expr {$y - 3.5}] [expr {$sx + 0.1}] [expr {$y - 0.5}]
        }
    }
    rect m3     $row_left [expr {$y + 0.4}] $row_right  [expr {$y + 3.6}]
    rect m3     $row_left [expr {$y - 3.6}] $drain_end  [expr {$y - 0.4}]

    # Sources up to the VCC plate, drains down into the column
    rect via3   [expr {$row_left + 0.6}] [expr {$y + 0.6}] [expr {$plate_x2 - 0.4}] [expr {$y + 3.4}]
    via  via3   [expr {[lindex $column_x 0] + 0.3}] [expr {$y - 3.5}] \
                [expr {$drain_end - 0.3}] [expr {$y - 0.5}]

    # Ntap strip over the row, stacked to the VCC plate along its length
    rect hvnsd  [expr {$row_left - 0.5}] [expr {$y + 5.1}] [expr {$row_right + 0.5}] [expr {$y + 6.1}]
    rect hvnsc  [expr {$row_left - 0.3}] [expr {$y + 5.3}] [expr {$row_right + 0.3}] [expr {$y + 5.9}]
    rect m1     [expr {$row_left - 0.4}] [expr {$y + 5.2}] [expr {$row_right + 0.4}] [expr {$y + 6.0}]
    stack 1 3   [expr {$row_left + 1.0}] [expr {$y + 5.35}] [expr {$plate_x2 - 0.8}] [expr {$y + 5.85}]
}

# One well for each pair of rows
foreach {low high} {A B C D} {
    rect nwell  [expr {$row_left - 1.5}] [expr {$header_y($low) - 4.37}] \
                [expr {$row_right + 1.5}] [expr {$header_y($high) + 6.9}]
}

# GB riser from SHC's lower strap past the inverter to SHB's upper strap
rect m2     $r1 [expr {$header_y(C) - 4.17}] $r2 [expr {$header_y(B) + 4.17}]

# ---------------------------------------------------------------------------
# Header gate inverter: PG and NG
# ---------------------------------------------------------------------------
# As the trim's inverters: PMOS over NMOS, drains aligned, gate joined on
# Metal1. PDB comes in from the left edge on Metal3 and drops onto the
# PMOS gate contact; GB leaves on Metal2 for the riser.

set gx     $inverter_x
set ox     [expr {$gx - 0.69}]
set i1     [expr {$gx - 2.0}]
set i2     [expr {$gx + 6.0}]
set n1     [expr {$pmos_y + 1.5}]
set n2     [expr {$pmos_y + 2.5}]
set p1     [expr {$nmos_y - 2.5}]
set p2     [expr {$nmos_y - 1.5}]

# Well with its ntap strip, stacked to the VCC plate
rect nwell  $i1 [expr {$pmos_y - 1.2}] $i2 [expr {$n2 + 0.8}]
rect hvnsd  [expr {$i1 + 0.8}] $n1 [expr {$i2 - 0.8}] $n2
rect hvnsc  [expr {$i1 + 1.0}] [expr {$n1 + 0.2}] [expr {$i2 - 1.0}] [expr {$n2 - 0.2}]
rect m1     [expr {$i1 + 0.8}] [expr {$n1 - 0.05}] [expr {$i2 - 0.5}] [expr {$n2 + 0.05}]
stack 1 3   [expr {$gx + 3.4}] [expr {$n1 + 0.25}] [expr {$gx + 5.0}] [expr {$n2 - 0.25}]

# Ptap strip, on Metal1 right to the VSS spine
rect hvpsd  [expr {$i1 + 0.8}] $p1 [expr {$i2 - 0.5}] $p2
rect hvpsc  [expr {$i1 + 1.0}] [expr {$p1 + 0.2}] [expr {$i2 - 0.7}] [expr {$p2 - 0.2}]
rect m1     [expr {$i1 + 0.8}] [expr {$p1 - 0.05}] 42.0 [expr {$p2 + 0.05}]

# Gate, and PDB from the left edge
rect m1     [expr {$gx - 0.48}] [expr {$nmos_y + 0.545}] [expr {$gx - 0.07}] [expr {$pmos_y - 0.39}]
rect m1     [expr {$gx - 0.25}] [expr {$pmos_y + 0.39}] [expr {$gx + 0.25}] [expr {$pmos_y + 1.05}]
via  via1   [expr {$gx - 0.12}] [expr {$pmos_y + 0.75}] [expr {$gx + 0.12}] [expr {$pmos_y + 0.99}] 0.06
lassign $pdb_y t1 t2
rect m2     [expr {$gx - 0.15}] [expr {$pmos_y + 0.69}] [expr {$gx + 0.15}] $t2
via  via2   [expr {$gx - 0.1}] [expr {$t1 + 0.15}] [expr {$gx + 0.1}] [expr {$t2 - 0.15}]
rect m3     0.0 $t1 [expr {$gx + 0.2}] $t2

# Sources to the tap strips
rect m1     [expr {$gx + 0.67}] $pmos_y [expr {$gx + 0.84}] [expr {$n1 + 0.2}]
rect m2     [expr {$gx + 0.59}] [expr {$pmos_y - 0.22}] [expr {$gx + 0.79}] [expr {$pmos_y + 0.6}]
rect m1     [expr {$gx - 0.01}] [expr {$p2 - 0.2}] [expr {$gx + 0.29}] $nmos_y

# Output: both drains on Metal2, then left to the riser
lassign $gb_y t1 t2
rect m2     [expr {$ox - 0.1}] [expr {$nmos_y - 0.565}] [expr {$ox + 0.1}] [expr {$pmos_y + 0.22}]
rect m2     $r1 $t1 [expr {$ox + 0.1}] $t2

# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------

# VCC: Metal4 and Metal5 plate over the header and the inverter, Via4
# all over, TopMetal1 port over the plate; 6.1 mA at most. Keep the plate
# under 30 um wide, or each level needs slits
rect m4     $plate_x1 $plate_y1 $plate_x2 $plate_y2
rect m5     $plate_x1 $plate_y1 $plate_x2 $plate_y2
rect via4   [expr {$plate_x1 + 0.3}] [expr {$plate_y1 + 0.3}] \
            [expr {$plate_x2 - 0.3}] [expr {$plate_y2 - 0.3}]
via  via5   [expr {$plate_x1 + 0.5}] [expr {$plate_y1 + 0.5}] \
            [expr {$plate_x2 - 0.5}] [expr {$plate_y2 - 0.5}]

# VCCB: the drains' column stacked to TopMetal1 at the rows' right end, up
# and across into the collector's TopMetal1 and CBYP1's top plate, strap
# on the top edge. Keep the column wide: its resistance adds to the
# header's
lassign $column_x c1 c2
set column_y1 [expr {$header_y(C) - 3.6}]
set column_y2 [expr {$header_y(B) - 0.4}]
rect m4     $c1 $column_y1 $c2 $column_y2
via  via4   [expr {$c1 + 0.3}] [expr {$column_y1 + 0.3}] [expr {$c2 - 0.3}] [expr {$column_y2 - 0.3}]
via  via5   [expr {$c1 + 0.5}] [expr {$column_y1 + 0.5}] [expr {$c2 - 0.5}] [expr {$column_y2 - 0.5}]
rect m6     $c1    $column_y1 $c2    122.5
rect m6     $c1    117.4  55.3   122.5
rect m6     1.0    191.0  70.6   195.0
rect m6     73.2   191.0  142.8  195.0
rect m6     1.0    193.0  142.8  195.0

# B2: Metal2 and Metal3 from the base to RTOP, RBOT and the CC stack, 2.7
# um wide (0.34 ohm); a 9.4 x 2.5 um stack, and TopMetal1 lapping 8 um of
# the CC top plate
rect m2     20.5   112.6  54.9   115.275
rect m3     20.5   112.6  54.6   115.3
via  via2   24.0   112.8  54.4   115.1
stack 2 4   20.6   112.6  30.0   115.1
via  via5   20.6   112.6  30.0   115.1
rect m6     10.0   110.0  30.5   115.6

# E2: TopMetal1 over the stack into COUT top plate
rect m6     57.0   114.5  80.0   119.8

# DAMPV: bottom plates joined along their edge; RDAMP's top end on a pad
# of 200 cuts a level (0.05 ohm each), with no via under the MIM
rect m5     71.0   121.0  72.8   192.2
foreach layer {m1 m2 m3 m4} {
    rect $layer 143.8  188.1  150.5  194.6
    rect $layer 136.0  192.4  150.5  194.6
}
stack 1 4   144.1  188.7  150.2  194.3
stack 1 4   136.3  192.7  143.8  194.3
rect m5     136.0  188.0  150.6  194.7

# VSS of RDAMP: bottom end on a pad of every level, 400 cuts a level
# (0.02 ohm each), open here: the core's VSS column at the right edge
# joins it to the rest of VSS
rect m1     144.6  170.0  152.5  183.9
rect m2     146.5  183.6  150.5  183.95
stack 1 4   144.9  170.3  152.2  183.0
rect m5     144.6  170.0  152.5  187.0
via  via5   145.5  171.0  151.6  182.1
rect m6     144.6  170.0  152.5  183.0

# VSS: ring to RBOT, spine down to the bottom strap and RE
rect m1     36.52  96.32  42.0   96.62
rect m1     41.85  0.0    44.85  113.67
rect m2     41.85  0.0    70.0   3.0
via  via1   42.0   0.2    44.7   2.8
rect m2     62.1   0.0    69.9   4.3

# COL and OUT: bottom plates out to the edges
rect m5     0.0    102.0  1.5    110.0
rect m5     143.5  68.0   144.0  98.0

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

pin COL  metal5  0.0    102.0  1.0    110.0
pin OUT  metal5  143.5  68.0   144.0  98.0
pin VCC  metal6  $plate_x1 $plate_y1 $plate_x2 $plate_y2
pin VSS  metal2  41.85  0.0    70.0   1.0
pin PDB  metal3  0.0    [lindex $pdb_y 0] 1.0 [lindex $pdb_y 1]

box values 56.0um 115.6um 57.0um 117.0um
label E2 c metal3
box values 45.0um 118.2um 46.0um 119.6um
label VCCB c metal3
box values 25.0um 114.4um 30.0um 115.275um
label B2 c metal2

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

# Drop Magic's unnamed start cell, which writeall cannot name
catch {cellname delete (UNNAMED)}
select top cell
writeall force
gds write lna_buffer.magic.gds

quit -noprompt
