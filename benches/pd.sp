* pd  power-down: supply currents, isolation, wake-up and peak VCE
.include benches/typical.inc
.param code=8
.param power_up=0
.param code_open=0
.param power_down=0
.param pd_edge=100n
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
* 50 ohm ports: source on the board's ground, load on VSS
* ---------------------------------------------------------------------------
* A port is a 50 ohm termination in the transients.
VPORT1  IN  0   dc 0 ac 1 portnum 1 z0 50
VPORT2  OUT VSS dc 0 ac 0 portnum 2 z0 50

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* First run: the part runs at the code, PD rises at 100 ns, and each supply's
* current is averaged over the last microsecond of 5 us in power-down. Second
* run: from the power-down state, PD falls at 100 ns; Q1's current 1 us later
* against its value 3 us later, and the time from PD's edge until it first
* reaches 98 % of that value. Peak VCE over both runs, Q2's from its own
* collector VCCB behind the header. Last, S21 in power-down from 2 to 6 GHz.
* The step is capped at 10 ns, with PD's edges as breakpoints; a 1 ns cap
* took three times as long and moved no figure by more than 0.2 % at tt
* (-20 C, 1.6 V) and fast_cold.
.control
save i(LVCC) i(LVCCL) v(IN) v(XDUT.COL) v(XDUT.E) v(XDUT.XCORE.XBUFFER.VCCB)
save v(XDUT.XCORE.XBUFFER.E2)
save @q.xdut.xcore.xstage.xq1a.qnpn13g2[ic] @q.xdut.xcore.xstage.xq1b.qnpn13g2[ic]
tran 100p 5.1u 0 10n

let vce_q1 = v(XDUT.COL) - v(XDUT.E)
let vce_q2 = v(XDUT.XCORE.XBUFFER.VCCB) - v(XDUT.XCORE.XBUFFER.E2)
meas tran down_q1_max MAX vce_q1
meas tran down_q2_max MAX vce_q2
meas tran vcc_down    AVG i(LVCC)  from=4.1u to=5.1u
meas tran vccl_down   AVG i(LVCCL) from=4.1u to=5.1u
meas tran in_down     AVG v(IN)    from=4.1u to=5.1u
set down_q1 = $&down_q1_max
set down_q2 = $&down_q2_max
set vcc_pd  = $&vcc_down
set vccl_pd = $&vccl_down
set in_pd   = $&in_down

alterparam power_down=1
reset
save i(LVCC) i(LVCCL) v(IN) v(XDUT.COL) v(XDUT.E) v(XDUT.XCORE.XBUFFER.VCCB)
save v(XDUT.XCORE.XBUFFER.E2)
save @q.xdut.xcore.xstage.xq1a.qnpn13g2[ic] @q.xdut.xcore.xstage.xq1b.qnpn13g2[ic]
tran 100p 3.1u 0 10n

let vce_q1 = v(XDUT.COL) - v(XDUT.E)
let vce_q2 = v(XDUT.XCORE.XBUFFER.VCCB) - v(XDUT.XCORE.XBUFFER.E2)
let ic_q1  = @q.xdut.xcore.xstage.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xstage.xq1b.qnpn13g2[ic]
meas tran up_q1_max MAX vce_q1
meas tran up_q2_max MAX vce_q2
meas tran ic_1us    FIND ic_q1 AT=1.1u
meas tran ic_final  FIND ic_q1 AT=3.1u
let ic_settled = 0.98*ic_final
meas tran ic_98     WHEN ic_q1=$&ic_settled RISE=1

let vce_max = up_q1_max
if up_q2_max > vce_max
  let vce_max = up_q2_max
end
if $down_q1 > vce_max
  let vce_max = $down_q1
end
if $down_q2 > vce_max
  let vce_max = $down_q2
end
let ic_err      = 100*abs(ic_1us/ic_final - 1)
let ic_final_ma = 1e3*ic_final
let wake        = 1e9*(ic_98 - 100n)
set ic_err_pct  = $&ic_err
set ic_ma       = $&ic_final_ma
set wake_ns     = $&wake
set vce_peak    = $&vce_max

* Power-down from the operating point: PD high from the start
alterparam pd_edge=1
reset
sp lin 41 2G 6G
let s21_db = db(s_2_1)
meas sp s21_max MAX s21_db from=2G to=6G

let vcc_current  = 1e9*abs($vcc_pd)
let vccl_current = 1e9*abs($vccl_pd)
let in_volts     = abs($in_pd)
let isolation    = -s21_max
echo "vcc_na = $&vcc_current"
echo "vccl_na = $&vccl_current"
echo "in_v = $&in_volts"
echo "isolation_db = $&isolation"
echo "ic_err_pct = $ic_err_pct"
echo "ic_final_ma = $ic_ma"
echo "wake_ns = $wake_ns"
echo "vce_max_v = $vce_peak"
.endc
.end
