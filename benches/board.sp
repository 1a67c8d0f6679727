* board  S-parameters of larlna at the worst bonding the datasheet allows
.include benches/typical.inc
.param code=8
.param power_up=0
.param code_open=0
.param power_down=0
.param pd_edge=1
.param vcc_delay=0
.param lground=0.5n
.param lvssin=0.11n
.param le_scale=1
.param lch_scale=1
.include benches/fixture.inc

* ---------------------------------------------------------------------------
* VCCL joins VCC off chip, through its own pad and wire
* ---------------------------------------------------------------------------
RVCCL   VCC_SOURCE VCCL_WIRE 0.5
LVCCL   VCCL_WIRE  VCCL      1n

* ---------------------------------------------------------------------------
* Each ground pin on its bond at its stated worst
* ---------------------------------------------------------------------------
* VSS's bond at 0.5 nH, the top of make crossings' sweep, against 0.2 nH in
* the row decks; VSSIN's at 0.11 nH, 10 % over its 0.1 nH. Node 0 is the
* board's ground, which the supplies and the source share. The load and its
* 100 fF sit on VSS, at the pin beside the buffer's damping resistor where
* both bypasses return, so the buffer's and the bypasses' current meets the
* input loop only at node 0. The supplies' ports are the extraction's: VCC
* over Q2's collector, VCCL on the trim's bus at the core's top edge.
VPORT1  IN  0   dc 0 ac 1 portnum 1 z0 50
VPORT2  OUT VSS dc 0 ac 0 portnum 2 z0 50

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
sp lin 300 0.1G 30G

let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
let delta  = s_1_1*s_2_2 - s_1_2*s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let delta_mag = mag(delta)

meas sp s21_min  MIN s21_db    from=2G   to=6G
meas sp s11_max  MAX s11_db    from=2G   to=6G
meas sp k_min    MIN rollett   from=0.1G to=30G
meas sp d_max    MAX delta_mag from=0.1G to=30G

echo "s21_min_db = $&s21_min"
echo "s11_max_db = $&s11_max"
echo "k_min = $&k_min"
echo "delta_max = $&d_max"

* Read the coils back from the simulated inductors: Le counts VSSIN's pin
let le_nh  = 1e9*(@l.xdut.xle.l1[inductance] + @lvssin[inductance])
let lch_nh = 1e9*@l.xdut.xlch.l1[inductance]
echo "le_nh = $&le_nh"
echo "lch_nh = $&lch_nh"
.endc
.end
