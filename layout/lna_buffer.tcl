# ---------------------------------------------------------------------------
# lna_buffer.tcl  emitter-follower output buffer of larlna
# ---------------------------------------------------------------------------
# Run by the Makefile in build/layout; writes lna_buffer.mag and
# lna_buffer.magic.gds. All coordinates in um, cell origin lower left.
#
# Floorplan: bypass caps CBYP1 CBYP2 on top under the VCC strap, COUT at the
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
device RDAMP  sg13g2::rsil      29.0   118.0   w 4  l 4   {*}$rsil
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

# Collector: Via1 along the strip, Metal2 up, stack to TopMetal1
via  via1   44.3   117.4  55.0   117.68
rect m2     44.2   117.3  55.1   120.2
rect m2     38.9   118.3  55.1   120.2
stack 2 5   44.5   117.9  54.8   119.9

# Base: Metal1 grown below the strip for a Via1 row
rect m1     44.3   114.75 55.0   115.28
via  via1   44.5   114.85 54.8   115.18

# Emitter: Metal3 over the Metal2 strip, widened right of Q2
via  via2   44.3   115.7  55.0   116.87
rect m2     55.0   115.515 70.0  117.07
rect m2     55.6   114.3  70.0   118.3
rect m3     55.0   114.3  62.0   117.07
via  via2   56.0   114.5  61.5   118.0
stack 3 5   58.3   116.6  61.3   118.0

# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------

# VCC: TopMetal1 into CBYP1 top plate, strap on the top edge
rect m6     44.0   117.4  55.3   122.5
rect m6     1.0    191.0  70.6   195.0
rect m6     73.2   191.0  142.8  195.0
rect m6     1.0    193.0  142.8  195.0

# B2: Metal2 from the base to RTOP, RBOT and the CC stack
rect m2     20.5   114.4  44.6   115.28
stack 2 5   20.6   112.6  23.4   115.0
rect m6     17.0   112.1  23.9   113.8

# E2: TopMetal1 to COUT top plate
rect m6     57.8   116.8  73.6   118.5

# DAMPV: RDAMP to the CBYP bottom plates, plates joined
stack 2 4   27.3   120.1  30.7   120.9
rect m5     27.2   120.0  30.8   121.5
rect m5     71.0   121.0  72.8   192.2

# VSS: ring to RDAMP and RBOT, spine down to the bottom strap and RE
rect m1     27.0   115.7  42.35  116.2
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
