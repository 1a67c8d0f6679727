# ---------------------------------------------------------------------------
# procs.tcl  drawing procedures shared by the layout scripts
# ---------------------------------------------------------------------------
# Sourced by lna_trim.tcl, larlna_core.tcl, lna_sense.tcl and lna_esd.tcl.
# Coordinates in um.

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Via area with both metals grown around it
array set via_metals {
    via1 {metal1 metal2 0.06}
    via2 {metal2 metal3 0.06}
    via3 {metal3 metal4 0.06}
    via4 {metal4 metal5 0.06}
    via5 {metal5 metal6 0.40}
}
proc via {type x1 y1 x2 y2} {
    lassign $::via_metals($type) lower upper grow
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
                    [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# Generator cell with its lower-left corner at x y
proc device {type name x y args} {
    box $x $y $x $y
    magic::gencell sg13g2::$type $name {*}$args
}
