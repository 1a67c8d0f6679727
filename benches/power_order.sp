* power_order  supplies up one after the other, CODE and PD pins open
.include benches/typical.inc
.param code=8
.param power_up=1
.param code_open=1
.param power_down=0
.param pd_edge=1
.param vccl_first=1
.param vcc_delay={1u*vccl_first}
.param lground=0.2n
.param lvssin=0.1n
.param le_scale=1
.param lch_scale=1
.include benches/fixture.inc

* ---------------------------------------------------------------------------
* VCCL from its own source, 1 us before or after VCC
* ---------------------------------------------------------------------------
* vccl_first=1: VCCL ramps at 0 and VCC 1 us later; vccl_first=0: the other
* order. Each ramp takes 10 ns, as the fixture's VCC.
VVCCL   VCCL_SOURCE 0         dc {vdd} pwl(0 0 10n {vdd}) td={1u*(1-vccl_first)}
RVCCL   VCCL_SOURCE VCCL_WIRE 0.5
LVCCL   VCCL_WIRE   VCCL      1n

* ---------------------------------------------------------------------------
* Open CODE and PD pins, each leaking toward the higher supply
* ---------------------------------------------------------------------------
* 10 Mohm, 0.16 uA at most: an undefined pin would follow the first supply
* up, so the pins must be held low by the macro itself. With VCC first the
* pins sit at VCC when VCCL ramps: the CODE pins ask for code 15 and PD for
* power-down until the pull-downs, which VCCL turns on, take them low;
* q1_excess_ns gives how long Q1 runs over 110 % of its settled current.
* An open PD, held low the same way, leaves the part running.
BLEAK   LEAK 0 v = max(v(VCC_SOURCE), v(VCCL_SOURCE))
RLEAK0  LEAK CODE0 10meg
RLEAK1  LEAK CODE1 10meg
RLEAK2  LEAK CODE2 10meg
RLEAK3  LEAK CODE3 10meg
RLEAKPD LEAK PD    10meg

* ---------------------------------------------------------------------------
* 50 ohm source on the board's ground, load on VSS
* ---------------------------------------------------------------------------
RSOURCE IN  0   50
RLOAD   OUT VSS 50

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* Cap the step at 50 ps, so the ramps and the bond-wire ringing are resolved.
* Both supplies start at zero (uic from a dead part). The settled figures
* are read at the end of each 1 us step, the first supply alone and then
* both; the peaks span the whole run, the ramps' inrush included.
.control
save i(VVCC) i(VVCCL) v(VCC) v(XDUT.COL) v(XDUT.E) v(XDUT.XCORE.XBUFFER.E2)
save v(XDUT.XCORE.XBUFFER.VCCB)
save v(CODE0) v(CODE1) v(CODE2) v(CODE3)
save @q.xdut.xcore.xstage.xq1a.qnpn13g2[ic] @q.xdut.xcore.xstage.xq1b.qnpn13g2[ic]
save @q.xdut.xcore.xbuffer.xq2.qnpn13g2[ic]
tran 50p 2.01u 0 50p uic

let vce_q1 = v(XDUT.COL) - v(XDUT.E)
let vce_q2 = v(XDUT.XCORE.XBUFFER.VCCB) - v(XDUT.XCORE.XBUFFER.E2)
let ic_q1  = @q.xdut.xcore.xstage.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xstage.xq1b.qnpn13g2[ic]
let ic_q2  = @q.xdut.xcore.xbuffer.xq2.qnpn13g2[ic]
let i_vcc  = -i(VVCC)
let i_vccl = -i(VVCCL)

meas tran vce_q1_max  MAX  vce_q1
meas tran vce_q2_max  MAX  vce_q2
meas tran vcc_peak    MAX  i_vcc
meas tran vccl_peak   MAX  i_vccl
meas tran q1_peak     MAX  ic_q1
meas tran vcc_alone   FIND i_vcc    AT=1u
meas tran vccl_alone  FIND i_vccl   AT=1u
meas tran q1_alone    FIND ic_q1    AT=1u
meas tran q2_alone    FIND ic_q2    AT=1u
meas tran vcc_both    FIND i_vcc    AT=2.01u
meas tran vccl_both   FIND i_vccl   AT=2.01u
meas tran q1_both     FIND ic_q1    AT=2.01u
meas tran q2_both     FIND ic_q2    AT=2.01u
meas tran code0_end   FIND v(CODE0) AT=2.01u
meas tran code1_end   FIND v(CODE1) AT=2.01u
meas tran code2_end   FIND v(CODE2) AT=2.01u
meas tran code3_end   FIND v(CODE3) AT=2.01u

* Time that Q1 spends over 110 % of its final current
let q1_over = ic_q1 gt 1.1*q1_both
meas tran q1_excess   INTEG q1_over

let vce_max = vce_q1_max
if vce_q2_max > vce_max
  let vce_max = vce_q2_max
end
let code_end = code0_end
foreach bit code1_end code2_end code3_end
  if $bit > code_end
    let code_end = $bit
  end
end
let vccl_settled = vccl_alone
if vccl_both > vccl_settled
  let vccl_settled = vccl_both
end
let vcc_settled = vcc_alone
if vcc_both > vcc_settled
  let vcc_settled = vcc_both
end
let q1_settled = q1_alone
if q1_both > q1_settled
  let q1_settled = q1_both
end
let q2_settled = q2_alone
if q2_both > q2_settled
  let q2_settled = q2_both
end

let vccl_ma      = 1e3*vccl_settled
let vcc_ma       = 1e3*vcc_settled
let q1_ic_ma     = 1e3*q1_settled
let q2_ic_ma     = 1e3*q2_settled
let vccl_peak_ma = 1e3*vccl_peak
let vcc_peak_ma  = 1e3*vcc_peak
let q1_peak_ma   = 1e3*q1_peak
let q1_excess_ns = 1e9*q1_excess
echo "vccl_ma = $&vccl_ma"
echo "vcc_ma = $&vcc_ma"
echo "q1_ic_ma = $&q1_ic_ma"
echo "q2_ic_ma = $&q2_ic_ma"
echo "vccl_peak_ma = $&vccl_peak_ma"
echo "vcc_peak_ma = $&vcc_peak_ma"
echo "q1_peak_ma = $&q1_peak_ma"
echo "q1_excess_ns = $&q1_excess_ns"
echo "vce_max_v = $&vce_max"
echo "code_open_v = $&code_end"
.endc
.end
