# ---------------------------------------------------------------------------
# lna_sense.tcl  bias-sense tap from VCCL to the test pin
# ---------------------------------------------------------------------------
# Run by the Makefile in build/layout; writes lna_sense.mag,
# lna_sense.magic.gds and lna_sense.lef.
# Floorplan: a ptap strip with the VSS column on the left; RTAP standing
# right of it, its VCCL end at the bottom and its SENSE end at the top, each
# end stacked up to a TopMetal1 pin. The tap carries no DC current in use, so
# one small stack per end serves.
# All coordinates in um, origin at the lower-left corner.

snap internal
units microns

# Start from an empty cell: load would read the last run's lna_sense.mag
file delete -force lna_sense.mag
load lna_sense
select top cell
box 0 0 0 0

# ---------------------------------------------------------------------------
# Procs
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] procs.tcl]

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Throwaway cell: the first gencell of a session draws nothing
device rppd throw 0 0 w 1 l 2 m 1 nx 1 bar 0 guard 0
select cell throw
delete

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

set width         10.0              ;# cell right edge
set height        14.0              ;# cell top edge

set tap_x         {1.0 2.0}         ;# ptap strip, pSD
set vss_pin_x     {0.0 3.0}         ;# VSS column, TopMetal1

set rtap_x        6.5               ;# RTAP centre
set rtap_y        7.0               ;# RTAP centre, body y 3 to 11
set rtap_head     4.24              ;# centre to each head's contact row

set end_pin_x     4.7               ;# VCCL and SENSE pins to the right edge
set vccl_pin_y    {0.0 3.5}
set sense_pin_y   {10.5 14.0}
set stack_size    1.2               ;# via stack square at each end

# ---------------------------------------------------------------------------
# VSS: ptap strip and column
# ---------------------------------------------------------------------------
# The strip is the cell's only substrate tie, so RTAP's body is on VSS.

lassign $tap_x t1 t2
set tap_cx [expr {($t1 + $t2) / 2.0}]
rect psd    $t1 0.5 $t2 [expr {$height - 0.5}]
rect psc    [expr {$t1 + 0.2}] 0.7 [expr {$t2 - 0.2}] [expr {$height - 0.7}]
rect metal1 [expr {$t1 - 0.1}] 0.4 [expr {$t2 + 0.1}] [expr {$height - 0.4}]

# Keep the stack 0.9 um wide: Magic cut no TopVia1 in a 0.6 um one, which
# left VSS off the strip and the body on an untied substrate
foreach type {via1 via2 via3 via4 via5} {
    via $type [expr {$tap_cx - 0.45}] 1.0 [expr {$tap_cx + 0.45}] [expr {$height - 1.0}]
}

# ---------------------------------------------------------------------------
# RTAP
# ---------------------------------------------------------------------------

device rppd RTAP [expr {$rtap_x - 0.5}] [expr {$rtap_y - 4.43}] \
    w 1 l 8 m 1 nx 1 bar 0 guard 0

# Each end: the head's Metal2 out past the poly, then Via2 to TopVia1
set bottom_head [expr {$rtap_y - $rtap_head}]
set top_head    [expr {$rtap_y + $rtap_head}]
set s1 [expr {$rtap_x - $stack_size / 2.0}]
set s2 [expr {$rtap_x + $stack_size / 2.0}]

set vccl_stack_y2 [expr {$bottom_head - 0.8}]
set vccl_stack_y1 [expr {$vccl_stack_y2 - $stack_size}]
rect metal2 [expr {$rtap_x - 0.43}] [expr {$vccl_stack_y1 - 0.06}] \
            [expr {$rtap_x + 0.43}] $bottom_head
foreach type {via2 via3 via4 via5} {
    via $type $s1 $vccl_stack_y1 $s2 $vccl_stack_y2
}

set sense_stack_y1 [expr {$top_head + 0.8}]
set sense_stack_y2 [expr {$sense_stack_y1 + $stack_size}]
rect metal2 [expr {$rtap_x - 0.43}] $top_head \
            [expr {$rtap_x + 0.43}] [expr {$sense_stack_y2 + 0.06}]
foreach type {via2 via3 via4 via5} {
    via $type $s1 $sense_stack_y1 $s2 $sense_stack_y2
}

# ---------------------------------------------------------------------------
# Ports, on TopMetal1 in the order VCCL SENSE VSS
# ---------------------------------------------------------------------------

lassign $vccl_pin_y  y1 y2
pin VCCL  metal6 $end_pin_x $y1 $width $y2
lassign $sense_pin_y y1 y2
pin SENSE metal6 $end_pin_x $y1 $width $y2
lassign $vss_pin_x   x1 x2
pin VSS   metal6 $x1 0.0 $x2 $height

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------

select top cell
writeall force
save lna_sense
gds write lna_sense.magic.gds
lef write lna_sense.lef -hide
quit -noprompt
