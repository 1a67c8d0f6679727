* both_ports  S-parameters of larlna with both ports on the board's ground
.include benches/typical.inc
.param code=8
.param power_up=0
.param code_open=0
.param power_down=0
.param pd_edge=1
.param vcc_delay=0
.param lground=0.2n
.param lvssin=0.1n
.param le_scale=1
.param lch_scale=1
.include benches/fixture.inc

* ---------------------------------------------------------------------------
* VCCL joins VCC off chip, through its own pad and wire
* ---------------------------------------------------------------------------
RVCCL   VCC_SOURCE VCCL_WIRE 0.5
LVCCL   VCCL_WIRE  VCCL      1n

* ---------------------------------------------------------------------------
* Source and load on the board's ground, as on a test chip
* ---------------------------------------------------------------------------
* The load returns to node 0, so the output current flows back to VSS through
* lground, in the loop of every current on VSS. The fixture's 100 fF stays on
* VSS, as the OUT pad's capacitance to the substrate.
VPORT1  IN  0   dc 0 ac 1 portnum 1 z0 50
VPORT2  OUT 0   dc 0 ac 0 portnum 2 z0 50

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
