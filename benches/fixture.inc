* ---------------------------------------------------------------------------
* fixture.inc  supplies, code drivers and pads around larlna
* ---------------------------------------------------------------------------
* The deck sets code (0 to 15), power_up (1 for a run from zero, else 0),
* code_open (1 leaves the CODE and PD pins open, else 0), power_down (PD's
* level at the start, 1 for power-down), pd_edge (when PD turns over; past
* the run's end for none), vcc_delay (the start of
* VCC's ramp), lground and lvssin (the bonds of VSS and VSSIN) and le_scale
* and lch_scale (the coils' tolerance). Its VCCL feed, source and load stay
* in the deck.
*
* The source and the input pad sit on the board's ground, node 0, as in a
* receiver; the load sits on VSS, as the next stage on the same chip, whose
* ground joins VSS at its pin.
*
* Places of the supply ports, as the extraction keeps them: VCC over Q2's
* collector, VCCL on the trim's VCCL bus at the core's top edge, VSS on the
* right edge from the buffer's damping resistor to the trim's strap, where
* both bypasses return.

.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8)}

* ---------------------------------------------------------------------------
* VCC through 0.5 ohm and a 1 nH pad and wire
* ---------------------------------------------------------------------------
VVCC    VCC_SOURCE 0       dc {vdd} pwl(0 {(1-power_up)*vdd} 10n {vdd}) td={vcc_delay}
RVCC    VCC_SOURCE VCC_WIRE 0.5
LVCC    VCC_WIRE   VCC      1n

* ---------------------------------------------------------------------------
* CODE drivers through 1 kohm, 100 ps edges
* ---------------------------------------------------------------------------
VCODE0  CODE0_SOURCE 0 dc {vlogic*bit0} pwl(0 {(1-power_up)*vlogic*bit0} 100p {vlogic*bit0})
VCODE1  CODE1_SOURCE 0 dc {vlogic*bit1} pwl(0 {(1-power_up)*vlogic*bit1} 100p {vlogic*bit1})
VCODE2  CODE2_SOURCE 0 dc {vlogic*bit2} pwl(0 {(1-power_up)*vlogic*bit2} 100p {vlogic*bit2})
VCODE3  CODE3_SOURCE 0 dc {vlogic*bit3} pwl(0 {(1-power_up)*vlogic*bit3} 100p {vlogic*bit3})
RCODE0  CODE0_SOURCE CODE0 {code_open ? 1e15 : 1k}
RCODE1  CODE1_SOURCE CODE1 {code_open ? 1e15 : 1k}
RCODE2  CODE2_SOURCE CODE2 {code_open ? 1e15 : 1k}
RCODE3  CODE3_SOURCE CODE3 {code_open ? 1e15 : 1k}

* ---------------------------------------------------------------------------
* PD driver through 1 kohm, turning over at pd_edge in 1 ns
* ---------------------------------------------------------------------------
VPD     PD_SOURCE 0 dc {vlogic*power_down}
+       pwl(0 {vlogic*power_down} {pd_edge} {vlogic*power_down} {pd_edge+1n} {vlogic*(1-power_down)})
RPD     PD_SOURCE PD {code_open ? 1e15 : 1k}

* ---------------------------------------------------------------------------
* Macro and pads
* ---------------------------------------------------------------------------
* The core comes with the cells: its schematic in hand runs, its extracted
* netlist under sign-off.
.include spice/coil.spice
.include spice/larlna.spice

XDUT    IN OUT VCC VCCL VSS VSSIN SENSE CODE0 CODE1 CODE2 CODE3 PD  larlna
CPADIN  IN  0   80f
CLOAD   OUT VSS 100f

* ---------------------------------------------------------------------------
* Ground pins to the board's ground, each on its own bond
* ---------------------------------------------------------------------------
* The datasheet's bonding: VSS on several ground pads in parallel, 0.2 nH
* (0.5 nH at worst); VSSIN on a pad of its own, 0.1 nH (0.11 nH at worst),
* counted in Le and scaled with its coil. Keep a floor of 1 fH so that a
* sweep may reach a zero return.
LGROUND VSS   0 {max(lground, 1e-15)}
LVSSIN  VSSIN 0 {max(lvssin, 1e-15)*le_scale}
