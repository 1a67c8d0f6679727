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
* One ESD pair at each pin that reaches a pad, between a supply and VSS. IN
* and OUT sit at 0 V DC behind Cin and Cout, so their diodes stay off in any
* supply order; SENSE's go to VCCL, the supply that it taps.
*
* Keep IN's pair off VCC: the buffer's collector current flows in VCC's
* damped bypass, and the pair's 15 fF to 30 fF carried it back into IN (K
* 0.74 at 15 GHz at fast_cold). On VCCL the gain stage's load current reaches
* the bypass only through Lch, and K stays at 6.5.

.subckt larlna IN OUT VCC VCCL VSS VSSIN SENSE CODE0 CODE1 CODE2 CODE3
XCORE     IN OUT VCC VCCL VSS E COL LT CODE0 CODE1 CODE2 CODE3   larlna_core
XSENSE    VCCL SENSE VSS                                         lna_sense
XESDIN    IN    VCCL VSS                                         lna_esd
XESDOUT   OUT   VCC  VSS                                         lna_esd
XESDSENSE SENSE VCCL VSS                                         lna_esd
XLE       E VSSIN                                                coil l={0.2n*le_scale}
XLCH      LT COL                                                 coil l={3n*lch_scale}
.ends larlna
