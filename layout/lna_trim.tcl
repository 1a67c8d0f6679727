# ---------------------------------------------------------------------------
# lna_trim.tcl  4-bit supply trim ladder with damped VCCL bypass
# ---------------------------------------------------------------------------
# Run by the Makefile in build/layout; writes lna_trim.mag and lna_trim.magic.gds.
# Floorplan, bottom to top: VSS rail and LADB strap, the rsil ladder array
# (left) beside the two bypass MIMs (right) with RDAMP and its VSS strap at
# their lower right corner, the N/VCCL bus, the switch row in its VCCL well, the gate
# tracks, the CODE pull-downs (left) and the inverters in their VCCL well.
# All coordinates in um, origin at the lower-left corner.

snap internal
units microns

# Start from an empty cell: load would read the last run's lna_trim.mag
file delete -force lna_trim.mag
load lna_trim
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

proc tag {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
}

# Throwaway cell: the first gencell of a session draws nothing
device rsil throw 0 0 w 1 l 2 m 1 nx 1 bar 0 guard 0
select cell throw
delete

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

set width         153.0     ;# cell right edge
set height        216.0     ;# cell top edge

set array_x       8.0       ;# centre of array position 0 (dummy)
set array_pitch   2.0
set array_y       10.0      ;# lower end of the unit poly
set unit_length   158.7     ;# unit cell height, poly ends included

set ladb_y        {3.0 8.0}         ;# LADB strap, Metal3
set ladb_exit_x   {10.0 16.0}       ;# LADB to the bottom edge, Metal5

# Unit top ends land on Metal3 bus tracks (y ranges)
array set track {
    N0MID  {171.0 172.0}
    N0     {172.6 174.1}
    N1     {174.7 176.2}
    N2     {176.8 178.3}
    N3     {178.9 180.4}
    VCCL   {181.0 186.0}
}

set switch_y      193.0     ;# switch row centre
set switch_gap    1.5

# Gate tracks, Metal3, and the inverter rows
array set gate_track {
    0 {200.4 200.9}
    1 {201.4 201.9}
    2 {202.4 202.9}
    3 {203.4 203.9}
}
set inverter_x    100.0     ;# gate of inverter 0
set inverter_pitch  4.0
set nmos_y        207.5
set pmos_y        211.5
set ptap_y        {205.0 206.0}
set ntap_y        {213.0 214.0}

# CODE pull-downs left of the inverters, under the VCCL port
set pulldown_x     38.0     ;# lower-left of pull-down 0
set pulldown_pitch 12.0
set pulldown_y     206.72   ;# Activ 0.9 um over the ptap, as the inverter NMOS
set vccl_bus_y     {208.3 208.9}    ;# Metal1, pull-down gates and inverter well
set vccl_drop_x    {88.5 90.0}      ;# Metal1 riser to the via stack under the port
array set code_track {
    0 {212.5 212.8}
    1 {213.2 213.5}
    2 {213.9 214.2}
    3 {214.6 214.9}
}

set vss_column    {145.0 147.0}     ;# Metal2, inverter ptap to VSS rail
set vcc_column    {148.0 153.0}     ;# Metal3 feed-through, top edge to bottom edge

set cap_x         63.0              ;# right edge 134.2, nearer the VSS pin
set cap_y         {12.0 85.2}
set cap_size      71.2
set damp_x        136.0             ;# RDAMP lower-left, right of CBYP1
set damp_y        16.5              ;# low, so that its strap meets the core's VSS pin
set strap_y       {2.0 16.75}       ;# VSS strap, RDAMP to the right edge

# ---------------------------------------------------------------------------
# VSS rail and substrate ties
# ---------------------------------------------------------------------------

rect psd    0.5 0.5 [expr {$width - 0.5}] 1.5
rect psc    0.7 0.7 [expr {$width - 0.7}] 1.3
rect metal1 0.0 0.0 $width 2.0
rect metal2 0.0 0.0 [lindex $vss_column 1] 2.0
box 0.3 0.8 [expr {[lindex $vss_column 1] - 0.3}] 1.2
paint via1

# Ptap strips on both sides of the array
set strip_top [expr {$array_y + $unit_length + 1.3}]
foreach x [list [expr {$array_x - 2.0}] [expr {$array_x + 19 * $array_pitch + 2.0}]] {
    rect psd    [expr {$x - 0.5}] 0.5 [expr {$x + 0.5}] $strip_top
    rect psc    [expr {$x - 0.3}] 0.7 [expr {$x + 0.3}] [expr {$strip_top - 0.3}]
    rect metal1 [expr {$x - 0.6}] 0.0 [expr {$x + 0.6}] $strip_top
}

# ---------------------------------------------------------------------------
# Ladder array
# ---------------------------------------------------------------------------
# Positions 0 and 19 are dummies. Each entry: name, top net, bottom net.
# RFIX alternates with the bit units; bit 3 and bit 2 sit at both halves,
# bit 0 around the centre.

set units {
    D0    VSS    VSS
    RFIX1 VCCL   LADB
    R3A   N3     LADB
    RFIX2 VCCL   LADB
    R2A   N2     LADB
    RFIX3 VCCL   LADB
    R3B   N3     LADB
    RFIX4 VCCL   LADB
    R0A   N0     N0MID
    RFIX5 VCCL   LADB
    R1    N1     LADB
    RFIX6 VCCL   LADB
    R0B   N0MID  LADB
    RFIX7 VCCL   LADB
    R3C   N3     LADB
    RFIX8 VCCL   LADB
    R2B   N2     LADB
    RFIX9 VCCL   LADB
    R3D   N3     LADB
    D1    VSS    VSS
}

set bottom_end $array_y
set top_end    [expr {$array_y + $unit_length}]
set position   0
foreach {name top bottom} $units {
    set x  [expr {$array_x + $position * $array_pitch}]
    set x1 [expr {$x - 0.48}]
    set x2 [expr {$x + 0.48}]
    device rsil $name [expr {$x - 0.5}] $array_y w 1 l 158 m 1 nx 1 bar 0 guard 0

    # Metal1 past both ends
    rect metal1 $x1 [expr {$bottom_end - 1.3}] $x2 [expr {$bottom_end + 0.255}]
    rect metal1 $x1 [expr {$top_end - 0.255}]  $x2 [expr {$top_end + 1.3}]

    if {$top eq "VSS"} {
        # Dummy: both ends to the nearest ptap strip
        set strip [expr {$position == 0 ? $x - 2.0 : $x + 2.0}]
        foreach y [list [expr {$bottom_end - 1.3}] [expr {$top_end + 0.3}]] {
            rect metal1 [expr {min($x, $strip)}] $y [expr {max($x, $strip)}] [expr {$y + 1.0}]
        }
        incr position
        continue
    }

    # Six more Via1 past each end for the 0.9 mA; keep a cut space from the
    # generator's own Via1 row, whose cuts would not merge with these
    via via1 [expr {$x - 0.43}] [expr {$bottom_end - 1.24}] [expr {$x + 0.43}] [expr {$bottom_end - 0.17}]
    via via1 [expr {$x - 0.43}] [expr {$top_end + 0.17}]    [expr {$x + 0.43}] [expr {$top_end + 1.24}]

    # Top end up to its bus track
    lassign $track($top) t1 t2
    rect metal2 $x1 [expr {$top_end - 0.25}] $x2 $t2
    via via2 [expr {$x - 0.4}] [expr {$t1 + 0.1}] [expr {$x + 0.4}] [expr {$t2 - 0.1}]

    # Bottom end down to the LADB strap, or N0MID up on Metal4
    if {$bottom eq "LADB"} {
        lassign $ladb_y l1 l2
        rect metal2 $x1 $l1 $x2 [expr {$bottom_end + 0.25}]
        via via2 [expr {$x - 0.4}] [expr {$l1 + 0.3}] [expr {$x + 0.4}] [expr {$l2 - 0.3}]
    } else {
        set y1 [expr {$bottom_end - 1.2}]
        set y2 [expr {$bottom_end + 0.1}]
        rect metal2 [expr {$x - 0.49}] [expr {$bottom_end - 1.3}] [expr {$x + 0.49}] [expr {$bottom_end + 0.3}]
        via via2 [expr {$x - 0.36}] $y1 [expr {$x + 0.36}] $y2
        via via3 [expr {$x - 0.36}] $y1 [expr {$x + 0.36}] $y2
        lassign $track(N0MID) t1 t2
        rect metal4 [expr {$x - 0.42}] [expr {$y1 - 0.06}] [expr {$x + 0.42}] $t2
        via via3 [expr {$x - 0.36}] [expr {$t1 + 0.1}] [expr {$x + 0.36}] [expr {$t2 - 0.1}]
    }

    # Track extent
    foreach net [list $top $bottom] {
        if {![info exists track($net)]} continue
        lappend reach($net) [expr {$x - 0.6}] [expr {$x + 0.6}]
    }
    incr position
}

# LADB strap, 25+ vias per level to the Metal5 exit
lassign $ladb_y l1 l2
lassign $ladb_exit_x e1 e2
rect metal3 [expr {$array_x + $array_pitch - 0.6}] $l1 \
            [expr {$array_x + 18 * $array_pitch + 0.6}] $l2
via via3 [expr {$e1 + 0.3}] [expr {$l1 + 0.3}] [expr {$e2 - 0.3}] [expr {$l2 - 0.3}]
via via4 [expr {$e1 + 0.3}] [expr {$l1 + 0.3}] [expr {$e2 - 0.3}] [expr {$l2 - 0.3}]
pin LADB metal5 $e1 0.0 $e2 $l2

# ---------------------------------------------------------------------------
# Switch row
# ---------------------------------------------------------------------------
# Fingers 7.5 um; even diffusion strips are sources (VCCL), odd are drains.
# Source strap Metal3 upper half, drain strap Metal3 lower half; the drain
# drops on Metal4 at the left end to its N track.

set switches {0 10  1 20  2 40  3 80}
set xs [expr {$array_x - 1.0}]
set switch_left $xs
foreach {bit nf} $switches {
    set ws [expr {0.83 * $nf + 1.54}]
    set cx [expr {$xs + $ws / 2.0}]
    set y  $switch_y
    device sg13_hv_pmos S$bit $xs [expr {$y - 4.37}] w 7.5 l 0.45 nf $nf m 1

    # Gates: Metal1 straps over the poly contacts, top and bottom
    set g1 [expr {$cx - ($nf - 1) * 0.415 - 0.215}]
    set g2 [expr {$cx + ($nf - 1) * 0.415 + 0.215}]
    rect metal1 $g1 [expr {$y + 3.865}] $g2 [expr {$y + 4.075}]
    rect metal1 $g1 [expr {$y - 4.075}] $g2 [expr {$y - 3.865}]

    # Grow the generator's gate Metal2 to the minimum area
    for {set j 0} {$j < $nf} {incr j} {
        set gc [expr {$cx + ($j - ($nf - 1) / 2.0) * 0.83}]
        rect metal2 [expr {$gc - 0.115}] [expr {$y + 3.825}] [expr {$gc + 0.115}] [expr {$y + 4.5}]
        rect metal2 [expr {$gc - 0.115}] [expr {$y - 4.5}]   [expr {$gc + 0.115}] [expr {$y - 3.825}]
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
    rect metal3 $xs [expr {$y + 0.4}] [expr {$xs + $ws}] [expr {$y + 3.6}]
    rect metal3 $xs [expr {$y - 3.6}] [expr {$xs + $ws}] [expr {$y - 0.4}]

    # Source strap to the VCCL Metal4 plate
    box [expr {$xs + 0.6}] [expr {$y + 0.6}] [expr {$xs + $ws - 0.6}] [expr {$y + 3.4}]
    paint via3

    # Drain drop to the N track
    lassign $track(N$bit) t1 t2
    set d1 [expr {$xs + 0.3}]
    set d2 [expr {$xs + 2.3}]
    via via3 [expr {$d1 + 0.1}] [expr {$y - 3.5}] [expr {$d2 - 0.1}] [expr {$y - 0.5}]
    rect metal4 $d1 $t1 $d2 [expr {$y - 0.44}]
    via via3 [expr {$d1 + 0.1}] [expr {$t1 + 0.1}] [expr {$d2 - 0.1}] [expr {$t2 - 0.1}]
    lappend reach(N$bit) $d1 $d2

    # Gate riser from the last gate's Metal2 up to its gate track
    set gx [expr {$cx + ($nf - 1) * 0.415}]
    lassign $gate_track($bit) t1 t2
    rect metal2 [expr {$gx - 0.115}] [expr {$y + 3.825}] [expr {$gx + 0.115}] $t2
    rect via2   [expr {$gx - 0.115}] [expr {$t1 + 0.06}] [expr {$gx + 0.115}] [expr {$t2 - 0.06}]
    set riser($bit) $gx

    set xs [expr {$xs + $ws + $switch_gap}]
}
set switch_right [expr {$xs - $switch_gap}]

# Shared VCCL well with its ntap strip
set well_top [expr {$switch_y + 6.9}]
rect nwell  [expr {$switch_left - 1.5}] [expr {$switch_y - 4.37}] [expr {$switch_right + 1.5}] $well_top
rect hvnsd  [expr {$switch_left - 0.5}] [expr {$switch_y + 5.1}] [expr {$switch_right + 0.5}] [expr {$switch_y + 6.1}]
rect hvnsc  [expr {$switch_left - 0.3}] [expr {$switch_y + 5.3}] [expr {$switch_right + 0.3}] [expr {$switch_y + 5.9}]
rect metal1 [expr {$switch_left - 0.4}] [expr {$switch_y + 5.2}] [expr {$switch_right + 0.4}] [expr {$switch_y + 6.0}]
set tx [expr {$switch_left - 0.3}]
foreach type {via1 via2 via3} {
    via $type $tx [expr {$switch_y + 5.35}] [expr {$tx + 0.6}] [expr {$switch_y + 5.85}]
}

# ---------------------------------------------------------------------------
# VCCL: Metal4 plate over the sources, TopMetal1 port, Metal3 bus to RFIX
# ---------------------------------------------------------------------------
# The whole 9.5 mA passes TopVia1 and Via4 at the left column; Via3 at the
# bus carries the RFIX share (8.1 mA).

set plate_y1 [expr {$switch_y + 0.4}]
set plate_y2 [expr {$switch_y + 6.2}]
rect metal4 0.0 $plate_y1 [expr {$switch_right + 0.5}] $plate_y2
lassign $track(VCCL) t1 t2
rect metal4 0.0 $t1 5.0 $plate_y2
via via3 0.3 [expr {$t1 + 0.3}] 4.7 [expr {$t2 - 0.3}]
lappend reach(VCCL) 0.0

rect metal5 0.0 $plate_y1 8.0 $height
box 0.3 [expr {$plate_y1 + 0.3}] 7.7 [expr {$plate_y2 - 0.3}]
paint via4
box 0.6 [expr {$height - 5.4}] 7.4 [expr {$height - 0.6}]
paint via5
pin VCCL metal6 0.0 [expr {$height - 6.0}] 90.0 $height

# Bus tracks
foreach net [array names track] {
    set xmin [tcl::mathfunc::min {*}$reach($net)]
    set xmax [tcl::mathfunc::max {*}$reach($net)]
    lassign $track($net) t1 t2
    rect metal3 $xmin $t1 $xmax $t2
    if {$net ne "VCCL"} {
        tag $net metal3 $xmin $t1 [expr {$xmin + 1.0}] $t2
    }
}

# ---------------------------------------------------------------------------
# Inverters
# ---------------------------------------------------------------------------
# PMOS over NMOS, drains aligned; gate joined on Metal1, output on Metal2
# down to the gate track. The well and the PMOS sources are on VCCL, so the
# switch gates follow the code whenever the ladder has a supply.

set i1 [expr {$inverter_x - 2.0}]
set i2 [expr {$inverter_x + 3 * $inverter_pitch + 2.0}]
lassign $ntap_y n1 n2
lassign $ptap_y p1 p2
rect nwell  $i1 [expr {$pmos_y - 1.2}] $i2 [expr {$n2 + 0.8}]
rect hvnsd  [expr {$i1 + 0.8}] $n1 [expr {$i2 - 0.8}] $n2
rect hvnsc  [expr {$i1 + 1.0}] [expr {$n1 + 0.2}] [expr {$i2 - 1.0}] [expr {$n2 - 0.2}]
rect metal1 [lindex $vccl_drop_x 0] [expr {$n1 - 0.05}] [expr {$i2 - 0.5}] [expr {$n2 + 0.05}]

# Ptap strip under the pull-downs and the inverters
set tap_x1 [expr {$pulldown_x - 0.5}]
rect hvpsd  $tap_x1 $p1 [expr {$i2 - 0.5}] $p2
rect hvpsc  [expr {$tap_x1 + 0.2}] [expr {$p1 + 0.2}] [expr {$i2 - 0.7}] [expr {$p2 - 0.2}]
rect metal1 $tap_x1 [expr {$p1 - 0.05}] [lindex $vss_column 1] [expr {$p2 + 0.05}]

foreach bit {0 1 2 3} {
    set gx [expr {$inverter_x + $bit * $inverter_pitch}]
    device sg13_hv_pmos P$bit [expr {$gx - 1.46}] [expr {$pmos_y - 0.87}] \
        w 0.5 l 1 nf 1 m 1 viagate 0
    device sg13_hv_nmos N$bit [expr {$gx - 0.275 - 0.565}] [expr {$nmos_y - 0.775}] \
        w 1 l 0.45 nf 1 m 1 botc 0 viagate 0

    # Gate, and CODE from the top edge
    rect metal1 [expr {$gx - 0.48}] [expr {$nmos_y + 0.545}] [expr {$gx - 0.07}] [expr {$pmos_y - 0.39}]
    rect metal1 [expr {$gx - 0.25}] [expr {$pmos_y + 0.39}] [expr {$gx + 0.25}] [expr {$pmos_y + 1.05}]
    via via1 [expr {$gx - 0.12}] [expr {$pmos_y + 0.75}] [expr {$gx + 0.12}] [expr {$pmos_y + 0.99}]
    pin CODE$bit metal2 [expr {$gx - 0.15}] [expr {$pmos_y + 0.69}] [expr {$gx + 0.15}] $height

    # Sources to the tap strips
    rect metal1 [expr {$gx + 0.67}] $pmos_y [expr {$gx + 0.84}] [expr {$n1 + 0.2}]
    rect metal2 [expr {$gx + 0.59}] [expr {$pmos_y - 0.22}] [expr {$gx + 0.79}] [expr {$pmos_y + 0.6}]
    rect metal1 [expr {$gx - 0.01}] [expr {$p2 - 0.2}] [expr {$gx + 0.29}] $nmos_y

    # Output down to the gate track, and the track to the switch riser
    lassign $gate_track($bit) t1 t2
    set ox [expr {$gx - 0.69}]
    rect metal2 [expr {$ox - 0.1}] $t1 [expr {$ox + 0.1}] [expr {$pmos_y + 0.22}]
    rect via2   [expr {$ox - 0.1}] [expr {$t1 + 0.06}] [expr {$ox + 0.1}] [expr {$t2 - 0.06}]
    set x1 [expr {min($ox, $riser($bit)) - 0.3}]
    set x2 [expr {max($ox, $riser($bit)) + 0.3}]
    rect metal3 $x1 $t1 $x2 $t2
    tag G$bit metal3 $x1 $t1 [expr {$x1 + 0.6}] $t2
}

# ---------------------------------------------------------------------------
# CODE pull-downs
# ---------------------------------------------------------------------------
# Source on the left to the ptap strip, gate strap up to the VCCL bus, drain
# on Metal2 up to its Metal3 track and across to its CODE column.

lassign $vccl_bus_y b1 b2
foreach bit {0 1 2 3} {
    set x [expr {$pulldown_x + $bit * $pulldown_pitch}]
    set y $pulldown_y
    device sg13_hv_nmos PD$bit $x $y w 0.3 l 10 nf 1 m 1 botc 0 viagate 0

    rect metal1 $x [expr {$p2 - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.435}]
    rect metal1 [expr {$x + 4.9}] [expr {$y + 0.62}] [expr {$x + 5.5}] $b2

    # Grow the generator's drain Metal1 and source Metal2 to the minimum area
    rect metal1 [expr {$x + 10.38}] [expr {$y - 0.2}] [expr {$x + 10.68}] [expr {$y + 0.435}]
    rect metal2 [expr {$x + 0.05}] [expr {$y + 0.185}] [expr {$x + 0.25}] [expr {$y + 1.0}]

    lassign $code_track($bit) t1 t2
    set dx [expr {$x + 10.53}]
    set cx [expr {$inverter_x + $bit * $inverter_pitch}]
    rect metal2 [expr {$dx - 0.1}] [expr {$y + 0.185}] [expr {$dx + 0.1}] $t2
    via via2 [expr {$dx - 0.12}] [expr {$t1 + 0.03}] [expr {$dx + 0.12}] [expr {$t2 - 0.03}]
    rect metal3 [expr {$dx - 0.18}] $t1 [expr {$cx + 0.18}] $t2
    via via2 [expr {$cx - 0.12}] [expr {$t1 + 0.03}] [expr {$cx + 0.12}] [expr {$t2 - 0.03}]
}

# VCCL bus from the pull-down gates to the inverter well's ntap strip, and a
# stack up to the TopMetal1 port over it
lassign $vccl_drop_x d1 d2
rect metal1 $tap_x1 $b1 $d2 $b2
rect metal1 $d1 $b1 $d2 [expr {$n2 + 0.05}]
foreach type {via1 via2 via3 via4} {
    via $type [expr {$d1 + 0.2}] 210.6 [expr {$d2 - 0.3}] 211.6
}
via via5 [expr {$d1 + 0.2}] 210.6 [expr {$d1 + 1.2}] 211.6

# VSS column to the rail; the VCC column only passes through, for the core's
# top-edge VCC pin
lassign $vss_column v1 v2
rect metal2 $v1 0.0 $v2 [expr {$p2 + 0.05}]
via via1 [expr {$v1 + 0.3}] [expr {$p1 + 0.1}] [expr {$v2 - 0.3}] [expr {$p2 - 0.1}]
lassign $vcc_column c1 c2
rect metal3 $c1 0.0 $c2 $height
pin VCC metal3 $c1 [expr {$height - 2.0}] $c2 $height
pin VCC metal3 $c1 0.0 $c2 2.0
pin VSS metal2 0.0 0.0 8.0 2.0

# ---------------------------------------------------------------------------
# Damped VCCL bypass
# ---------------------------------------------------------------------------
# Top plates (VCCL) on TopMetal1 up to the port; bottom plates (DAMPL) joined
# on Metal5 along their whole edge. RDAMP stands at CBYP1's lower right
# corner, and its VSS end leaves right on a 14 um strap of every level at the
# cell's bottom edge, onto the top of the core's VSS pin; CBYP2's plate reaches it
# across CBYP1's, 71 um wide.

lassign $cap_y y1 y2
device cap_cmim CBYP1 $cap_x $y1 w 70 l 70 m 1 nx 1 wmax 70 lmax 70
device cap_cmim CBYP2 $cap_x $y2 w 70 l 70 m 1 nx 1 wmax 70 lmax 70
set junction_y1 [expr {$y1 + $cap_size - 0.5}]
set junction_y2 [expr {$y2 + 0.5}]
rect metal5 $cap_x $junction_y1 [expr {$cap_x + $cap_size}] $junction_y2
tag DAMPL metal5 $cap_x [expr {$y1 + $cap_size}] [expr {$cap_x + $cap_size}] $y2
rect metal6 [expr {$cap_x + 4.0}] [expr {$y1 + 2.0}] [expr {$cap_x + 24.0}] [expr {$height - 3.0}]

device rsil RDAMP $damp_x $damp_y w 4 l 4 m 1 nx 1 bar 0 guard 0
set damp_top [expr {$damp_y + 4.7}]

# DAMPL end: an 8 x 7 um pad, 200 cuts a level (0.04 ohm each), on
# Metal5 into CBYP1's plate; clear of the MIM, whose plate ends at 134.2
set pad_x1 [expr {$damp_x - 0.4}]
set pad_x2 [expr {$damp_x + 8.0}]
set pad_y2 [expr {$damp_top + 7.3}]
rect metal1 $pad_x1 [expr {$damp_top - 0.255}] $pad_x2 $pad_y2
rect metal2 $damp_x [expr {$damp_top - 0.3}] [expr {$damp_x + 4.0}] [expr {$damp_top + 0.6}]
foreach type {via1 via2 via3 via4} {
    via $type [expr {$pad_x1 + 0.3}] [expr {$damp_top + 0.6}] [expr {$pad_x2 - 0.3}] [expr {$pad_y2 - 0.3}]
}
rect metal5 [expr {$cap_x + $cap_size - 0.2}] [expr {$damp_top - 0.255}] $pad_x2 $pad_y2

# VSS end: the strap from x 135.6 to the cell edge on Metal1, 2, 4, 5 and
# TopMetal1, and on Metal3 0.7 um short of the VCC column (wide Metal3
# space 0.6); 0.02 ohm a level
lassign $strap_y s1 s2
lassign $vcc_column c1 c2
set strap_x1 $pad_x1
rect metal2 $damp_x [expr {$damp_y - 0.3}] [expr {$damp_x + 4.0}] [expr {$damp_y + 0.3}]
foreach layer {metal1 metal2 metal4 metal5} {
    rect $layer $strap_x1 $s1 $width $s2
}
rect metal6 $strap_x1 $s1 $width [expr {$s2 - 0.4}]
rect metal3 $strap_x1 $s1 [expr {$c1 - 0.7}] $s2
via via1 [expr {$strap_x1 + 0.3}] [expr {$s1 + 0.3}] [expr {$width - 0.3}] [expr {$damp_y - 0.4}]
foreach type {via2 via3} {
    via $type [expr {$strap_x1 + 0.3}] [expr {$s1 + 0.3}] [expr {$c1 - 1.0}] [expr {$damp_y - 0.4}]
}
via via4 [expr {$strap_x1 + 0.3}] [expr {$s1 + 0.3}] [expr {$width - 0.3}] [expr {$damp_y - 0.4}]
via via5 [expr {$strap_x1 + 0.8}] [expr {$s1 + 0.8}] [expr {$width - 0.8}] [expr {$s2 - 1.4}]

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------

select top cell
writeall force
save lna_trim
gds write lna_trim.magic.gds
quit -noprompt
