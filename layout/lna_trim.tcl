# ---------------------------------------------------------------------------
# lna_trim.tcl  4-bit supply trim ladder with power-down and damped bypass
# ---------------------------------------------------------------------------
# Run by the Makefile in build/layout; writes lna_trim.mag and lna_trim.magic.gds.
# Floorplan, bottom to top: VSS rail and LADB strap, the rsil ladder array
# (left) beside the two bypass MIMs (right) with RDAMP and its VSS strap at
# their lower right corner, the N/NF bus, the switch row in its VCCL well, the gate
# tracks, the CODE pull-downs (left) and the inverters and power-down logic in
# their VCCL well. Left of the origin, under the VCCL plates, the fixed-branch
# switch SFA stands over SFB, and the GF and PDB risers pass between it and
# the array.
# All coordinates in um, origin at the lower-left corner of the VSS rail.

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

# Layer from y + side * d1 to y + side * d2, side 1 up or -1 down
proc band {layer x1 x2 y side d1 d2} {
    set a [expr {$y + $side * $d1}]
    set b [expr {$y + $side * $d2}]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

# Switch of nf fingers of 7.5 um, lower-left at xs, row centre y: gate
# straps top and bottom, Via2 on every diffusion strip, Metal3 source and
# drain straps, Via3 from the source strap to the VCCL plate. Even strips
# are sources, in the upper half, or in the lower half when side is -1.
# Returns the width.
proc switch_row {name xs y nf side} {
    set ws [expr {0.83 * $nf + 1.54}]
    set cx [expr {$xs + $ws / 2.0}]
    device sg13_hv_pmos $name $xs [expr {$y - 4.37}] w 7.5 l 0.45 nf $nf m 1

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
        set half [expr {$i % 2 == 0 ? $side : -$side}]
        band via2 [expr {$sx - 0.1}] [expr {$sx + 0.1}] $y $half 0.5 3.5
    }
    band metal3 $xs [expr {$xs + $ws}] $y $side 0.4 3.6
    band metal3 $xs [expr {$xs + $ws}] $y [expr {-$side}] 0.4 3.6

    # Source strap to the VCCL Metal4 plate
    band via3 [expr {$xs + 0.6}] [expr {$xs + $ws - 0.6}] $y $side 0.6 3.4
    return $ws
}

# CODE-style pull-down: hv NMOS l 10 from its drain net to the ptap strip,
# gate on the VCCL bus, drain up on Metal2 to its Metal3 track and across
# to the Metal2 column at target
proc pull_down {name x track target} {
    global pulldown_y ptap_y vccl_bus_y
    set y $pulldown_y
    lassign $ptap_y p1 p2
    lassign $vccl_bus_y b1 b2
    device sg13_hv_nmos $name $x $y w 0.3 l 10 nf 1 m 1 botc 0 viagate 0

    rect metal1 $x [expr {$p2 - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.435}]
    rect metal1 [expr {$x + 4.9}] [expr {$y + 0.62}] [expr {$x + 5.5}] $b2

    # Grow the generator's drain Metal1 and source Metal2 to the minimum area
    rect metal1 [expr {$x + 10.38}] [expr {$y - 0.2}] [expr {$x + 10.68}] [expr {$y + 0.435}]
    rect metal2 [expr {$x + 0.05}] [expr {$y + 0.185}] [expr {$x + 0.25}] [expr {$y + 1.0}]

    lassign $track t1 t2
    set dx [expr {$x + 10.53}]
    rect metal2 [expr {$dx - 0.1}] [expr {$y + 0.185}] [expr {$dx + 0.1}] $t2
    via via2 [expr {$dx - 0.12}] [expr {$t1 + 0.03}] [expr {$dx + 0.12}] [expr {$t2 - 0.03}]
    rect metal3 [expr {$dx - 0.18}] $t1 [expr {$target + 0.18}] $t2
    via via2 [expr {$target - 0.12}] [expr {$t1 + 0.03}] [expr {$target + 0.12}] [expr {$t2 - 0.03}]
}

# Inverter at gate x: input pad and Via1 over the PMOS gate, sources to the
# tap strips, NMOS source to VSS or to FOOT; the output's Metal2 column is
# left to the caller
proc inverter {name_p name_n gx foot} {
    global pmos_y nmos_y ntap_y ptap_y foot_track
    lassign $ntap_y n1 n2
    lassign $ptap_y p1 p2
    device sg13_hv_pmos $name_p [expr {$gx - 1.46}] [expr {$pmos_y - 0.87}] \
        w 0.5 l 1 nf 1 m 1 viagate 0
    device sg13_hv_nmos $name_n [expr {$gx - 0.275 - 0.565}] [expr {$nmos_y - 0.775}] \
        w 1 l 0.45 nf 1 m 1 botc 0 viagate 0

    rect metal1 [expr {$gx - 0.48}] [expr {$nmos_y + 0.545}] [expr {$gx - 0.07}] [expr {$pmos_y - 0.39}]
    rect metal1 [expr {$gx - 0.25}] [expr {$pmos_y + 0.39}] [expr {$gx + 0.25}] [expr {$pmos_y + 1.05}]
    via via1 [expr {$gx - 0.12}] [expr {$pmos_y + 0.75}] [expr {$gx + 0.12}] [expr {$pmos_y + 0.99}]

    rect metal1 [expr {$gx + 0.67}] $pmos_y [expr {$gx + 0.84}] [expr {$n1 + 0.2}]
    rect metal2 [expr {$gx + 0.59}] [expr {$pmos_y - 0.22}] [expr {$gx + 0.79}] [expr {$pmos_y + 0.6}]
    if {$foot} {
        lassign $foot_track f1 f2
        rect via2 [expr {$gx + 0.04}] [expr {$f1 + 0.06}] [expr {$gx + 0.24}] [expr {$f2 - 0.06}]
    } else {
        rect metal1 [expr {$gx - 0.01}] [expr {$p2 - 0.2}] [expr {$gx + 0.29}] $nmos_y
    }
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
set array_last    20        ;# last array position (dummy)
set array_y       10.0      ;# lower end of the unit poly
set unit_length   158.7     ;# unit cell height, poly ends included
set stub_half     0.6       ;# unit end straps, half width

set ladb_y        {3.0 8.0}         ;# LADB strap, Metal3 to TopMetal1
set ladb_reach    10.2              ;# Metal3 up over the unit ends, but at R0A
set ladb_exit_x   {10.0 16.0}       ;# LADB pin at the bottom edge, Metal5

# Unit top ends land on Metal3 bus tracks (y ranges)
array set track {
    N0MID  {171.0 172.0}
    N0     {172.6 174.1}
    N1     {174.7 176.2}
    N2     {176.8 178.3}
    N3     {178.9 180.4}
    NF     {181.0 186.0}
}

set switch_y      193.0     ;# switch row centre
set switch_gap    1.5
set drop_width    {0 2.0  1 2.0  2 2.0  3 10.0}   ;# Metal4 drain drops; S3's is on at code 8

# Fixed-branch switch left of the origin: SFA in the switch row, SFB under it
# turned over, the NF plate between their drain halves; GF and PDB rise in
# the gap to the array
set fixed_x       -76.0     ;# lower-left of SFA and SFB
set fixed_y       183.5     ;# SFB row centre
set gf_x          {-7.5 -6.9}       ;# GF bar, Metal1, and riser
set pdb_x         {-4.4 -4.0}       ;# PDB riser, Metal2, to its Metal3 run down
set nf_right      6.4               ;# NF plate right edge, 0.6 short of S0
set plate_left    -77.5             ;# VCCL Metal5 and TopMetal1 plates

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

# Power-down logic right of the CODE inverters, at their pitch: PA/NA, PB/NB,
# then PU0 to PU3 in the PMOS row; NFOOT at the right end of the NMOS row
set logic_x       116.0     ;# gate of PA
set foot_x        140.5     ;# NFOOT centre
set foot_y        208.0     ;# NFOOT centre, Activ level with the inverter NMOS
set foot_track    {207.04 207.76}   ;# FOOT, Metal3
set pdb_track     {213.0 213.3}     ;# PDB, Metal3 over the logic, Metal4 to the left
set gf_track      {204.4 204.9}     ;# GF, Metal4 to the left
set pd_track      {215.3 215.6}     ;# PD, Metal3 from PULLPD

# CODE pull-downs left of the inverters, under the VCCL port, and PULLPD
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
foreach x [list [expr {$array_x - 2.0}] [expr {$array_x + $array_last * $array_pitch + 2.0}]] {
    rect psd    [expr {$x - 0.5}] 0.5 [expr {$x + 0.5}] $strip_top
    rect psc    [expr {$x - 0.3}] 0.7 [expr {$x + 0.3}] [expr {$strip_top - 0.3}]
    rect metal1 [expr {$x - 0.6}] 0.0 [expr {$x + 0.6}] $strip_top
}

# ---------------------------------------------------------------------------
# Ladder array
# ---------------------------------------------------------------------------
# Positions 0 and 20 are dummies. Each entry: name, top net, bottom net.
# RFIX alternates with the bit units; bit 3 and bit 2 sit at both halves,
# bit 0 around the centre.

set units {
    D0     VSS    VSS
    RFIX1  NF     LADB
    R3A    N3     LADB
    RFIX2  NF     LADB
    R2A    N2     LADB
    RFIX3  NF     LADB
    R3B    N3     LADB
    RFIX4  NF     LADB
    R0A    N0     N0MID
    RFIX5  NF     LADB
    R1     N1     LADB
    RFIX6  NF     LADB
    R0B    N0MID  LADB
    RFIX7  NF     LADB
    R3C    N3     LADB
    RFIX8  NF     LADB
    R2B    N2     LADB
    RFIX9  NF     LADB
    R3D    N3     LADB
    RFIX10 NF     LADB
    D1     VSS    VSS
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

    # Top end up to its bus track on Metal1 and Metal2, 1.2 um wide, with
    # Via1 all the way; keep a cut space from the generator's own Via1 row,
    # whose cuts would not merge with these
    set s1 [expr {$x - $stub_half}]
    set s2 [expr {$x + $stub_half}]
    lassign $track($top) t1 t2
    rect metal1 $s1 [expr {$top_end - 0.255}] $s2 $t2
    rect metal2 $s1 [expr {$top_end - 0.25}]  $s2 $t2
    via via1 [expr {$x - 0.43}] [expr {$top_end + 0.17}] [expr {$x + 0.43}] [expr {$t2 - 0.1}]
    via via2 [expr {$s1 + 0.08}] [expr {$t1 + 0.1}] [expr {$s2 - 0.08}] [expr {$t2 - 0.1}]

    # Bottom end down to the LADB strap the same way, with Via2 up the
    # strap's reach; or N0MID up on Metal4
    if {$bottom eq "LADB"} {
        lassign $ladb_y l1 l2
        rect metal1 $s1 [expr {$l1 + 0.5}] $s2 [expr {$bottom_end + 0.255}]
        rect metal2 $s1 $l1 $s2 [expr {$bottom_end + 0.25}]
        via via1 [expr {$x - 0.43}] [expr {$l1 + 0.6}] [expr {$x + 0.43}] [expr {$bottom_end - 0.17}]
        via via2 [expr {$s1 + 0.08}] [expr {$l1 + 0.3}] [expr {$s2 - 0.08}] [expr {$ladb_reach - 0.1}]
    } else {
        set y1 [expr {$bottom_end - 1.2}]
        set y2 [expr {$bottom_end + 0.1}]
        rect metal2 [expr {$x - 0.49}] [expr {$bottom_end - 1.3}] [expr {$x + 0.49}] [expr {$bottom_end + 0.3}]
        via via2 [expr {$x - 0.36}] $y1 [expr {$x + 0.36}] $y2
        via via3 [expr {$x - 0.36}] $y1 [expr {$x + 0.36}] $y2
        lassign $track(N0MID) t1 t2
        rect metal4 [expr {$x - 0.42}] [expr {$y1 - 0.06}] [expr {$x + 0.42}] $t2
        via via3 [expr {$x - 0.36}] [expr {$t1 + 0.1}] [expr {$x + 0.36}] [expr {$t2 - 0.1}]
        set r0a_x $x
    }

    # Track extent
    foreach net [list $top $bottom] {
        if {![info exists track($net)]} continue
        lappend reach($net) [expr {$x - 0.6}] [expr {$x + 0.6}]
    }
    incr position
}

# LADB strap: Metal3 up over the unit ends but clear of R0A's N0MID stack;
# Metal4, Metal5 and TopMetal1 down to the bottom edge over its left 8 um
# alone, where the core's riser lands (9.5 mA). Keep the upper levels short:
# LADB's area to the substrate sits at the cold end of Lch and costs S21
lassign $ladb_y l1 l2
set a1 [expr {$array_x + $array_pitch - 0.6}]
set a2 [expr {$array_x + ($array_last - 1) * $array_pitch + 0.6}]
set land [expr {$a1 + 8.0}]
rect metal3 $a1 $l1 $a2 $l2
rect metal3 $a1 $l2 [expr {$r0a_x - 1.02}] $ladb_reach
rect metal3 [expr {$r0a_x + 1.02}] $l2 $a2 $ladb_reach
rect metal4 $a1 $l1 $land $l2
foreach layer {metal5 metal6} {
    rect $layer $a1 0.0 $land $l2
}
via via3 [expr {$a1 + 0.3}] [expr {$l1 + 0.3}] [expr {$land - 0.3}] [expr {$l2 - 0.3}]
via via4 [expr {$a1 + 0.3}] [expr {$l1 + 0.3}] [expr {$land - 0.3}] [expr {$l2 - 0.3}]
via via5 [expr {$a1 + 0.6}] 0.6 [expr {$land - 0.6}] [expr {$l2 - 0.6}]
lassign $ladb_exit_x e1 e2
pin LADB metal5 $e1 0.0 $e2 $l2

# ---------------------------------------------------------------------------
# Switch row
# ---------------------------------------------------------------------------
# Fingers 7.5 um; even diffusion strips are sources (VCCL), odd are drains.
# Source strap Metal3 upper half, drain strap Metal3 lower half with Metal4
# over it; the drain drops on Metal4 at the left end to its N track.

set switches {0 10  1 20  2 40  3 80}
set xs [expr {$array_x - 1.0}]
set switch_left $xs
foreach {bit nf} $switches {
    set y  $switch_y
    set ws [switch_row S$bit $xs $y $nf 1]
    set cx [expr {$xs + $ws / 2.0}]

    # Drain strap doubled on Metal4, and the drop to the N track
    rect metal4 $xs [expr {$y - 3.6}] [expr {$xs + $ws}] [expr {$y - 0.44}]
    via via3 [expr {$xs + 0.4}] [expr {$y - 3.5}] [expr {$xs + $ws - 0.4}] [expr {$y - 0.5}]
    lassign $track(N$bit) t1 t2
    set d1 [expr {$xs + 0.3}]
    set d2 [expr {$d1 + [dict get $drop_width $bit]}]
    rect metal4 $d1 $t1 $d2 [expr {$y - 0.44}]
    set drop($bit) [list $d1 $d2]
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

# ---------------------------------------------------------------------------
# Fixed-branch switch
# ---------------------------------------------------------------------------
# SFA in the switch row, SFB under it turned over: both drain halves face
# one Metal3 NF plate, which runs right past the GF and PDB risers onto the
# NF track (7.5 mA at fast_cold; Metal4 doubles both, below). Both sources
# reach VCCL Metal4 strips through Via3 over their straps. The gate straps
# join on a Metal1 bar at the right end.

set wf [switch_row SFA $fixed_x $switch_y 80 1]
switch_row SFB $fixed_x $fixed_y 80 -1
set fixed_right [expr {$fixed_x + $wf}]

# NF plate over both drain halves and the gap, then down to the NF track
# beside SFB's source strap
rect metal3 $fixed_x [expr {$fixed_y + 0.4}] $nf_right [expr {$switch_y - 0.4}]
rect metal3 [expr {$fixed_right + 0.8}] [lindex $track(NF) 0] $nf_right [expr {$switch_y - 0.4}]
lappend reach(NF) [expr {$fixed_right + 0.8}]

# GF: gate straps on to the bar, the bar up on Metal2 to the GF track
lassign $gf_x f1 f2
foreach y [list $switch_y $fixed_y] {
    foreach side {1 -1} {
        band metal1 [expr {$fixed_right - 1.1}] $f2 $y $side 3.865 4.075
    }
}
rect metal1 $f1 [expr {$fixed_y - 4.075}] $f2 [expr {$switch_y + 4.075}]
set gf_top [lindex $gf_track 1]
rect metal2 [expr {$f1 + 0.1}] [expr {$switch_y + 3.7}] [expr {$f2 - 0.1}] $gf_top
via via1 [expr {$f1 + 0.16}] [expr {$switch_y + 3.8}] [expr {$f2 - 0.16}] [expr {$switch_y + 4.01}]
foreach type {via2 via3} {
    via $type [expr {$f1 + 0.16}] [expr {$gf_top - 0.4}] [expr {$f2 - 0.16}] [expr {$gf_top - 0.1}]
}
tag GF metal1 $f1 [expr {$fixed_y - 3.0}] $f2 [expr {$fixed_y - 2.0}]

# ---------------------------------------------------------------------------
# Wells
# ---------------------------------------------------------------------------
# One VCCL well under the switch row and SFB, ntap strips along its top and
# bottom edges, each tied up to the VCCL plate at both ends.

set well_top [expr {$switch_y + 6.9}]
set well_bottom [expr {$fixed_y - 6.9}]
rect nwell  [expr {$fixed_x - 1.5}] [expr {$switch_y - 4.37}] [expr {$switch_right + 1.5}] $well_top
rect nwell  [expr {$fixed_x - 1.5}] $well_bottom [expr {$fixed_right + 1.5}] [expr {$switch_y - 4.37}]
foreach {y side x2} [list $switch_y 1 $switch_right $fixed_y -1 $fixed_right] {
    band hvnsd  [expr {$fixed_x - 0.5}] [expr {$x2 + 0.5}] $y $side 5.1 6.1
    band hvnsc  [expr {$fixed_x - 0.3}] [expr {$x2 + 0.3}] $y $side 5.3 5.9
    band metal1 [expr {$fixed_x - 0.4}] [expr {$x2 + 0.4}] $y $side 5.2 6.0
    set ty [expr {$y + $side * 5.6}]
    foreach tx [list [expr {$fixed_x - 0.3}] [expr {min($switch_left, $x2) - 0.3}]] {
        foreach type {via1 via2 via3} {
            via $type $tx [expr {$ty - 0.25}] [expr {$tx + 0.6}] [expr {$ty + 0.25}]
        }
    }
}

# ---------------------------------------------------------------------------
# VCCL: Metal4 strips over the sources, Metal5 and TopMetal1 plates to the port
# ---------------------------------------------------------------------------
# The whole 9.5 mA comes down from the port on TopMetal1 plates, 22 um high
# (no metal may be wider than 30 um without slits): one over the switch row
# up to the top edge, whose cap strap and port join it, and one over SFA and
# SFB at the left. Metal5 under them, TopVia1 and Via4 arrays all along, and
# Metal4 strips over each source strap take it to the switches.

set plate_y1 [expr {$switch_y + 0.4}]
set plate_y2 [expr {$switch_y + 6.2}]
set lower_y1 [expr {$fixed_y - 6.2}]
set lower_y2 [expr {$fixed_y - 0.4}]
set row_x2   [expr {$switch_right + 0.5}]
rect metal4 [expr {$fixed_x - 1.0}] $plate_y1 $row_x2 $plate_y2
rect metal4 [expr {$fixed_x - 1.0}] $lower_y1 $fixed_right $lower_y2
via via4 [expr {$fixed_x - 0.7}] [expr {$plate_y1 + 0.3}] [expr {$row_x2 - 0.3}] [expr {$plate_y2 - 0.3}]
via via4 [expr {$fixed_x - 0.7}] [expr {$lower_y1 + 0.3}] [expr {$fixed_right - 0.3}] [expr {$lower_y2 - 0.3}]

foreach layer {metal5 metal6} {
    rect $layer $plate_left [expr {$well_bottom + 0.3}] 8.0 $plate_y2
    rect $layer 0.0 $plate_y1 $row_x2 $plate_y2
    rect $layer 0.0 $plate_y2 8.0 $height
}
rect metal6 0.0 $plate_y1 $row_x2 $height
via via5 [expr {$plate_left + 0.4}] [expr {$well_bottom + 0.7}] 7.6 [expr {$plate_y2 - 0.4}]
via via5 0.4 [expr {$plate_y2 - 0.4}] 7.6 [expr {$height - 0.4}]
via via5 8.4 [expr {$plate_y1 + 0.4}] [expr {$row_x2 - 0.4}] [expr {$plate_y2 - 0.4}]
pin VCCL metal6 0.0 [expr {$height - 6.0}] 90.0 $height

# ---------------------------------------------------------------------------
# NF and N3 on Metal4 too
# ---------------------------------------------------------------------------
# NF's Metal4 fills the gap between the two VCCL strips over SFA and SFB and
# runs along the NF track; N3's runs along its track into S3's drop. Both
# break at the other drain drops.

rect metal4 $fixed_x [expr {$lower_y2 + 0.8}] $nf_right [expr {$plate_y1 - 0.8}]
via via3 [expr {$fixed_x + 0.3}] [expr {$lower_y2 + 1.1}] [expr {$nf_right - 0.3}] [expr {$plate_y1 - 1.1}]
set cuts [list -1000.0 {*}[concat $drop(0) $drop(1) $drop(2)] 1000.0]
foreach {net x_end} [list NF [expr {$array_x + ($array_last - 1) * $array_pitch + 0.6}] \
                          N3 [lindex $drop(3) 0]] {
    lassign $track($net) t1 t2
    set x_start [tcl::mathfunc::min {*}$reach($net)]
    foreach {x1 x2} $cuts {
        set x1 [expr {max($x1 + 0.6, $x_start)}]
        set x2 [expr {min($x2 - 0.6, $x_end)}]
        if {$x2 - $x1 < 2.0} continue
        rect metal4 $x1 $t1 $x2 $t2
        via via3 [expr {$x1 + 0.2}] [expr {$t1 + 0.1}] [expr {$x2 - 0.2}] [expr {$t2 - 0.1}]
    }
}

# Bus tracks
foreach net [array names track] {
    set xmin [tcl::mathfunc::min {*}$reach($net)]
    set xmax [tcl::mathfunc::max {*}$reach($net)]
    lassign $track($net) t1 t2
    rect metal3 $xmin $t1 $xmax $t2
    tag $net metal3 $xmin $t1 [expr {$xmin + 1.0}] $t2
}

# ---------------------------------------------------------------------------
# Inverters
# ---------------------------------------------------------------------------
# PMOS over NMOS, drains aligned; gate joined on Metal1, output on Metal2
# down to the gate track. The well and the PMOS sources are on VCCL, so the
# switch gates follow the code whenever the ladder has a supply. The NMOS
# sources join on the Metal3 FOOT track over NFOOT, which power-down opens.

set i1 [expr {$inverter_x - 2.0}]
set i2 [expr {$logic_x + 5 * $inverter_pitch + 2.0}]
lassign $ntap_y n1 n2
lassign $ptap_y p1 p2
rect nwell  $i1 [expr {$pmos_y - 1.2}] $i2 [expr {$n2 + 0.8}]
rect hvnsd  [expr {$i1 + 0.8}] $n1 [expr {$i2 - 0.8}] $n2
rect hvnsc  [expr {$i1 + 1.0}] [expr {$n1 + 0.2}] [expr {$i2 - 1.0}] [expr {$n2 - 0.2}]
rect metal1 [lindex $vccl_drop_x 0] [expr {$n1 - 0.05}] [expr {$i2 - 0.5}] [expr {$n2 + 0.05}]

# Ptap strip under the pull-downs, the inverters and NFOOT
set tap_x1 [expr {$pulldown_x - $pulldown_pitch - 0.5}]
set tap_x2 [expr {$foot_x + 1.5}]
rect hvpsd  $tap_x1 $p1 $tap_x2 $p2
rect hvpsc  [expr {$tap_x1 + 0.2}] [expr {$p1 + 0.2}] [expr {$tap_x2 - 0.2}] [expr {$p2 - 0.2}]
rect metal1 $tap_x1 [expr {$p1 - 0.05}] [lindex $vss_column 1] [expr {$p2 + 0.05}]

foreach bit {0 1 2 3} {
    set gx [expr {$inverter_x + $bit * $inverter_pitch}]
    inverter P$bit N$bit $gx 1
    pin CODE$bit metal2 [expr {$gx - 0.15}] [expr {$pmos_y + 0.69}] [expr {$gx + 0.15}] $height

    # Output down to the gate track, and the track to the switch riser
    lassign $gate_track($bit) t1 t2
    set ox [expr {$gx - 0.69}]
    rect metal2 [expr {$ox - 0.1}] $t1 [expr {$ox + 0.1}] [expr {$pmos_y + 0.22}]
    rect via2   [expr {$ox - 0.1}] [expr {$t1 + 0.06}] [expr {$ox + 0.1}] [expr {$t2 - 0.06}]
    set track_x1($bit) [expr {min($ox, $riser($bit)) - 0.3}]
    set track_x2($bit) [expr {max($ox, $riser($bit)) + 0.3}]
}

# ---------------------------------------------------------------------------
# Power-down logic
# ---------------------------------------------------------------------------
# PA/NA turn PD into PDB, PB/NB PDB into GF. In power-down PU0 to PU3 pull
# G0 to G3 to VCCL and NFOOT opens the CODE inverters' NMOS, so that no
# CODE level turns a bit switch on. PDB runs left on Metal4 and down the
# left area to the bottom edge on Metal3, for the buffer's header; GF runs
# left on Metal4 to the switch's gate bar.

lassign $pdb_track d1 d2
lassign $gf_track h1 h2

set gx $logic_x
inverter PA NA $gx 0
pin PD metal2 [expr {$gx - 0.15}] [expr {$pmos_y + 0.69}] [expr {$gx + 0.15}] $height
set ox [expr {$gx - 0.69}]
rect metal2 [expr {$ox - 0.1}] [expr {$nmos_y - 0.565}] [expr {$ox + 0.1}] $d2
via via2 [expr {$ox - 0.1}] [expr {$d1 + 0.03}] [expr {$ox + 0.1}] [expr {$d2 - 0.03}]
via via3 [expr {$ox - 0.1}] [expr {$d1 + 0.03}] [expr {$ox + 0.1}] [expr {$d2 - 0.03}]
set pdb_x1 [expr {$ox - 0.2}]

set gx [expr {$logic_x + $inverter_pitch}]
inverter PB NB $gx 0
rect metal2 [expr {$gx - 0.15}] [expr {$pmos_y + 0.69}] [expr {$gx + 0.15}] $d2
via via2 [expr {$gx - 0.12}] [expr {$d1 + 0.03}] [expr {$gx + 0.12}] [expr {$d2 - 0.03}]
set ox [expr {$gx - 0.69}]
rect metal2 [expr {$ox - 0.1}] $h1 [expr {$ox + 0.1}] [expr {$pmos_y + 0.22}]
foreach type {via2 via3} {
    via $type [expr {$ox - 0.1}] [expr {$h1 + 0.1}] [expr {$ox + 0.1}] [expr {$h2 - 0.1}]
}
rect metal3 [expr {$ox - 0.2}] $h1 [expr {$ox + 0.2}] $h2
rect metal4 [lindex $gf_x 0] $h1 [expr {$ox + 0.2}] $h2

# Pull-ups in the PMOS row
foreach bit {0 1 2 3} {
    set gx [expr {$logic_x + (2 + $bit) * $inverter_pitch}]
    device sg13_hv_pmos PU$bit [expr {$gx - 1.185}] [expr {$pmos_y - 0.87}] \
        w 0.5 l 0.45 nf 1 m 1 viagate 0

    # Gate pad up to the PDB track
    rect metal1 [expr {$gx - 0.205}] [expr {$pmos_y + 0.39}] [expr {$gx + 0.205}] [expr {$pmos_y + 1.05}]
    via via1 [expr {$gx - 0.12}] [expr {$pmos_y + 0.75}] [expr {$gx + 0.12}] [expr {$pmos_y + 0.99}]
    rect metal2 [expr {$gx - 0.15}] [expr {$pmos_y + 0.69}] [expr {$gx + 0.15}] $d2
    via via2 [expr {$gx - 0.12}] [expr {$d1 + 0.03}] [expr {$gx + 0.12}] [expr {$d2 - 0.03}]

    # Grow the generator's lower gate Metal1 and source Metal2 to the minimum area
    rect metal1 [expr {$gx - 0.205}] [expr {$pmos_y - 0.75}] [expr {$gx + 0.205}] [expr {$pmos_y - 0.39}]
    rect metal2 [expr {$gx + 0.315}] [expr {$pmos_y - 0.55}] [expr {$gx + 0.515}] [expr {$pmos_y + 0.22}]

    # Source right, clear of the gate pad, and up to the ntap strip
    rect metal1 [expr {$gx + 0.265}] [expr {$pmos_y - 0.18}] [expr {$gx + 1.0}] [expr {$pmos_y + 0.18}]
    rect metal1 [expr {$gx + 0.7}] $pmos_y [expr {$gx + 1.0}] [expr {$n1 + 0.2}]

    # Drain down to its gate track
    lassign $gate_track($bit) t1 t2
    set ox [expr {$gx - 0.415}]
    rect metal2 [expr {$ox - 0.1}] $t1 [expr {$ox + 0.1}] [expr {$pmos_y + 0.22}]
    rect via2   [expr {$ox - 0.1}] [expr {$t1 + 0.06}] [expr {$ox + 0.1}] [expr {$t2 - 0.06}]
    set track_x2($bit) [expr {max($track_x2($bit), $ox + 0.3)}]
}

# Footer at the NMOS row's right end: source to the ptap strip, drain on
# FOOT, gate up to the PDB track
device sg13_hv_nmos NFOOT [expr {$foot_x - 0.565}] [expr {$foot_y - 1.275}] \
    w 2 l 0.45 nf 1 m 1 botc 0 viagate 0
rect metal1 [expr {$foot_x + 0.265}] [expr {$p2 - 0.2}] [expr {$foot_x + 0.565}] $nmos_y
lassign $foot_track f1 f2
rect via2 [expr {$foot_x - 0.515}] [expr {$f1 + 0.06}] [expr {$foot_x - 0.315}] [expr {$f2 - 0.06}]
rect metal3 [expr {$inverter_x - 0.06}] $f1 [expr {$foot_x - 0.255}] $f2
tag FOOT metal3 [expr {$inverter_x - 0.06}] $f1 [expr {$inverter_x + 0.6}] $f2
set gy [expr {$foot_y + 1.045}]
rect metal1 [expr {$foot_x - 0.205}] $gy [expr {$foot_x + 0.205}] [expr {$gy + 0.6}]
via via1 [expr {$foot_x - 0.12}] [expr {$gy + 0.3}] [expr {$foot_x + 0.12}] [expr {$gy + 0.54}]
rect metal2 [expr {$foot_x - 0.15}] [expr {$gy + 0.24}] [expr {$foot_x + 0.15}] $d2
via via2 [expr {$foot_x - 0.12}] [expr {$d1 + 0.03}] [expr {$foot_x + 0.12}] [expr {$d2 - 0.03}]

# PDB: Metal3 over the logic, Metal4 left to the riser between the switch
# and the array, Metal2 down past the NF plate, Metal3 to the bottom edge
lassign $pdb_x x1 x2
rect metal3 $pdb_x1 $d1 [expr {$foot_x + 0.18}] $d2
rect metal4 $x1 $d1 [expr {$pdb_x1 + 0.36}] $d2
foreach type {via3 via2} {
    via $type [expr {$x1 + 0.06}] [expr {$d1 + 0.03}] [expr {$x2 - 0.06}] [expr {$d2 - 0.03}]
}
rect metal3 $x1 [expr {$d1 - 0.1}] $x2 [expr {$d2 + 0.1}]
set pdb_low [expr {$fixed_y - 8.5}]
rect metal2 $x1 $pdb_low $x2 $d2
via via2 [expr {$x1 + 0.06}] [expr {$pdb_low + 0.06}] [expr {$x2 - 0.06}] [expr {$pdb_low + 0.4}]
pin PDB metal3 [expr {$x1 - 0.1}] 0.0 [expr {$x2 + 0.1}] [expr {$pdb_low + 0.46}]

# Gate tracks, from each switch riser to its inverter and pull-up
foreach bit {0 1 2 3} {
    lassign $gate_track($bit) t1 t2
    rect metal3 $track_x1($bit) $t1 $track_x2($bit) $t2
    tag G$bit metal3 $track_x1($bit) $t1 [expr {$track_x1($bit) + 0.6}] $t2
}

# ---------------------------------------------------------------------------
# CODE pull-downs and PULLPD
# ---------------------------------------------------------------------------
# Source on the left to the ptap strip, gate strap up to the VCCL bus, drain
# on Metal2 up to its Metal3 track and across to its pin's column. PULLPD
# stands left of the CODE pull-downs, its track over theirs.

foreach bit {0 1 2 3} {
    set x [expr {$pulldown_x + $bit * $pulldown_pitch}]
    pull_down PD$bit $x $code_track($bit) [expr {$inverter_x + $bit * $inverter_pitch}]
}
pull_down PULLPD [expr {$pulldown_x - $pulldown_pitch}] $pd_track $logic_x

# VCCL bus from the pull-down gates to the inverter well's ntap strip, and a
# stack up to the TopMetal1 port over it
lassign $vccl_bus_y b1 b2
lassign $vccl_drop_x d1 d2
rect metal1 $tap_x1 $b1 $d2 $b2
rect metal1 $d1 $b1 $d2 [expr {$n2 + 0.05}]
foreach type {via1 via2 via3 via4} {
    via $type [expr {$d1 + 0.2}] 210.6 [expr {$d2 - 0.3}] 211.6
}
via via5 [expr {$d1 + 0.2}] 210.6 [expr {$d1 + 1.2}] 211.6

# VSS column to the rail
lassign $vss_column v1 v2
rect metal2 $v1 0.0 $v2 [expr {$p2 + 0.05}]
via via1 [expr {$v1 + 0.3}] [expr {$p1 + 0.1}] [expr {$v2 - 0.3}] [expr {$p2 - 0.1}]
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

# VSS end: the strap from x 135.6 to the cell edge on every level; 0.02 ohm
# a level
lassign $strap_y s1 s2
set strap_x1 $pad_x1
rect metal2 $damp_x [expr {$damp_y - 0.3}] [expr {$damp_x + 4.0}] [expr {$damp_y + 0.3}]
foreach layer {metal1 metal2 metal3 metal4 metal5} {
    rect $layer $strap_x1 $s1 $width $s2
}
rect metal6 $strap_x1 $s1 $width [expr {$s2 - 0.4}]
foreach type {via1 via2 via3} {
    via $type [expr {$strap_x1 + 0.3}] [expr {$s1 + 0.3}] [expr {$width - 0.3}] [expr {$damp_y - 0.4}]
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
