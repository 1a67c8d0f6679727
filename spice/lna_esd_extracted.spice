* ---------------------------------------------------------------------------
* lna_esd_extracted.spice  drawn ESD pair with estimated wiring loads
* ---------------------------------------------------------------------------
* Written by hand for layout/lna_esd.tcl: Magic extracts no ESD diode, so
* signoff takes this netlist as the cell's extraction. The diodes are the
* kit's subcircuits, whose models scale with the junction's area and
* perimeter alone; the capacitors are the metal of the kit's cells and of
* the straps. Redo the estimate after any change to the layout.
*
* Estimated from the drawn layout's areas and edges:
*   area       Metal2 over Metal1 68 aF/um2, Metal1 over field 35 aF/um2,
*              Metal2 over field 18 aF/um2 (the process specification,
*              section 2.17, and Magic's tech file)
*   lateral    facing edges of one layer within 1 um (Metal1) or 2 um,
*              Magic's sidewall law k / (s + d): k = 28.7 aF (Metal1), 41.0
*              aF (Metal2), 37.7 aF (Metal3 to 5, TopMetal1 scaled by its
*              2 um thickness)
*   fringe     Magic's perimeter value on the edges that face no other net
*              within 1 um, split by the cell that lies under them
*
* Cross-check: Magic's extraction of the layout flattened by KLayout, as
* signoff runs it, gives 15.5 fF (PAD to VDD), 14.3 fF (PAD to VSS) and
* 30.9 fF (VDD to VSS). Magic's extraction of the kit's cells as read from
* sg13g2_pr.gds gives 0.4 to 6.4 pF instead, some hundred times what their
* 500 um2 of metal can hold; no figure of that is used.

.subckt lna_esd PAD VDD VSS

* ---------------------------------------------------------------------------
* Kit devices
* ---------------------------------------------------------------------------
XDUP    VDD PAD VSS  diodevdd_2kv m=1
XDDOWN  VDD PAD VSS  diodevss_2kv m=1

* ---------------------------------------------------------------------------
* PAD to VDD, 14.6 fF
* ---------------------------------------------------------------------------
* area     4.9 fF  pad bar over DDOWN's ntap ring, pad fingers over DUP's
*                  inner ring, DUP's VDD fingers over its anode strip
* lateral  5.4 fF  DUP's anode strip to its inner ring 0.60 um away (3.1),
*                  the interleaved Metal2 combs (1.4), the stacks 5.9 um
*                  apart on Metal3 to TopMetal1 (1.0)
* fringe   4.3 fF  the pad's free Metal2 and stack edges over DUP's well
CPADVDD PAD VDD  14.6f

* ---------------------------------------------------------------------------
* PAD to VSS, 13.8 fF
* ---------------------------------------------------------------------------
* area     4.7 fF  pad bar over DUP's ptap ring, DDOWN's VSS fingers over
*                  its cathode strip, Metal1 and Metal2 over the field
* lateral  4.8 fF  DDOWN's cathode strip to its inner ring 0.72 um away
*                  (2.5), the interleaved Metal2 combs (1.4), the stacks (1.0)
* fringe   4.3 fF  the pad's free Metal2 and stack edges over the substrate
CPADVSS PAD VSS  13.8f

* ---------------------------------------------------------------------------
* VDD to VSS, 30 fF
* ---------------------------------------------------------------------------
* area     7.5 fF  Metal2 of each rail over the other's rings, the edge straps
* lateral 12.7 fF  ntap and ptap rings 0.48 um apart in both cells (12.3),
*                  Metal2 (0.4)
* fringe    10 fF  VDD's free edges (14.8 fF) less the part over DUP's own
*                  well; the well's junction is the kit's dsub_2kv
CVDDVSS VDD VSS  30f

.ends lna_esd
