* ---------------------------------------------------------------------------
* tester.inc  production tester around larlna, for tester and table
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Tester: VCCL through RT, force-sense loop on SENSE
* ---------------------------------------------------------------------------
* The loop integrates the sense error, so at rest SENSE sits at exactly 1.5 V
* and the tap carries no current. The reading is the drop across RT.
.param rt_ohm = 10.0
VREFERENCE  REFERENCE 0 dc 1.5
GLOOP       0 LOOP REFERENCE SENSE 1m
CLOOP       LOOP 0 1n
EFORCE      FORCE 0 LOOP 0 1
RTESTER     FORCE VCCL_WIRE {rt_ohm}
LVCCL       VCCL_WIRE VCCL 1n

* ---------------------------------------------------------------------------
* 50 ohm source on the board's ground, load on VSS
* ---------------------------------------------------------------------------
RSOURCE IN  0   50
RLOAD   OUT VSS 50
