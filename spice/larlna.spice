* ---------------------------------------------------------------------------
* larlna.spice  macro top: core, sense tap, protection and coils
* ---------------------------------------------------------------------------
* Needs coil.spice, larlna_core.spice and the lna_sense and lna_esd leaves.

* ---------------------------------------------------------------------------
* Coils
* ---------------------------------------------------------------------------
* Lch 3 nH lifts the load toward 6 GHz, at the top of its budget.
* Le adds the real part of the input match at the top of the band. It counts
* from Q1's emitter to the board's ground: this coil's 0.2 nH and the 0.1 nH
* of VSSIN's pin make Le's 0.3 nH.
*
* Le returns to VSSIN, the input loop's own ground, so that the buffer's and
* the bypasses' current on VSS stays out of the input loop. VSSIN stays
* outside the core: two grounds that tap the substrate there are one net.
*
* Each deck sets le_scale and lch_scale; keep their defaults out of here, or
* a default read after the header would undo a tolerance run.

* ---------------------------------------------------------------------------
* Protection
* ---------------------------------------------------------------------------
* One ESD pair at each pin that reaches a pad. IN and OUT sit at 0 V DC
* behind Cin and Cout, so each has both rails on the ground of its own loop:
* the two diodes clamp the pin at about 0.7 V either side of that ground,
* powered or not, and a strike discharges into its ground pad. SENSE's pair
* goes to VCCL, the supply that it taps, and VSS.
*
* A pair on a supply couples its pin, through its 15 fF to 30 fF, to
* whatever that rail carries: IN's pair on VCC gave K 0.74 at fast_cold, on
* VCCL 5.6; a bypass from VCCL to VSSIN beside it cost 0.2 to 0.4 dB of S21.

* ---------------------------------------------------------------------------
* Connections between the cells
* ---------------------------------------------------------------------------
* The cells abut the core; the ground of each ESD pair and of the sense tap
* runs to its pin beside the core, at about 1 nH/mm of its length: IN's pair
* to VSSIN and OUT's pair to the VSS pin, 100 um each, and the tap and
* SENSE's pair from the core's top edge down to the VSS pin, 250 um. The
* extraction of the cells sees none of them.

.subckt larlna IN OUT VCC VCCL VSS VSSIN SENSE CODE0 CODE1 CODE2 CODE3 PD
XCORE     IN OUT VCC VCCL VSS E COL LT CODE0 CODE1 CODE2 CODE3 PD  larlna_core
XSENSE    VCCL SENSE SENSE_GROUND                                lna_sense
XESDIN    IN    IN_GROUND  IN_GROUND                             lna_esd
XESDOUT   OUT   OUT_GROUND OUT_GROUND                            lna_esd
XESDSENSE SENSE VCCL SENSE_GROUND                                lna_esd
XLE       E VSSIN                                                coil l={0.2n*le_scale}
XLCH      LT COL                                                 coil l={3n*lch_scale}

LINGROUND    IN_GROUND    VSSIN  0.1n
LOUTGROUND   OUT_GROUND   VSS    0.1n
LSENSEGROUND SENSE_GROUND VSS    0.25n
.ends larlna
