# ---------------------------------------------------------------------------
# lna_buffer.tcl  emitter-follower output buffer of larlna
# ---------------------------------------------------------------------------
# Run by the Makefile in build/layout; writes lna_buffer.mag and
# lna_buffer.magic.gds. All coordinates in um, cell origin lower left.
#
# Floorplan: bypass caps CBYP1 CBYP2 on top under the VCC strap, with RDAMP
# past the right edge beside CBYP2 on the core's VSS column, COUT at the
# bottom right with OUT on the right edge, CC at the left with COL on the
# left edge, Q2 with its ptap ring between them, RE standing right of Q2
# with its E2 end at the emitter.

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
device RBOT   sg13g2::rppd      37.0   105.7   w 1  l 18  {*}$rppd
device RDAMP  sg13g2::rsil      148.5  186.0   w 4  l 4   {*}$rsil
device CC     sg13g2::cap_cmim  10.0   106.0   w 16 l 16  {*}$cmim
device COUT   sg13g2::cap_cmim  108.0  83.9    w 70 l 70  {*}$cmim
device CBYP1  sg13g2::cap_cmim  35.8   156.6   w 70 l 70  {*}$cmim
device CBYP2  sg13g2::cap_cmim  108.0  156.6   w 70 l 70  {*}$cmim

box values 0 0 0 0
getcell npn13G2_nx6 child 0 0 parent ${q_x}um ${q_y}um
identify Q2
select clear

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
# plate (wide Metal5 space 0.6)
rect m1     44.1   117.32 55.15  119.1
via  via1   44.3   117.42 54.95  119.0
rect m2     44.2   117.3  55.1   120.6
rect m2     38.9   118.3  55.1   120.2
stack 2 4   44.5   117.9  54.8   120.2
via  via5   44.6   118.0  54.7   120.2

# Base: Metal1 grown below the strip to the ring for three Via1 rows
rect m1     44.3   113.85 55.0   115.28
via  via1   44.5   113.95 54.8   115.18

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
# Nets
# ---------------------------------------------------------------------------

# VCC: TopMetal1 into CBYP1 top plate, strap on the top edge
rect m6     44.0   117.4  55.3   122.5
rect m6     1.0    191.0  70.6   195.0
rect m6     73.2   191.0  142.8  195.0
rect m6     1.0    193.0  142.8  195.0

# B2: Metal2 and Metal3 from the base to RTOP, RBOT and the CC stack, 2.7
# um wide (0.34 ohm); a 9.4 x 2.5 um stack, and TopMetal1 lapping 8 um of
# the CC top plate
rect m2     20.5   112.6  54.9   115.28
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
pin VCC  metal6  1.0    193.0  142.8  195.0
pin VSS  metal2  41.85  0.0    70.0   1.0

box values 56.0um 115.6um 57.0um 117.0um
label E2 c metal3
box values 25.0um 114.4um 30.0um 115.28um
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
