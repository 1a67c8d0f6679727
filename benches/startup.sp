* startup  supply ramp from zero: settling, peak VCE and power
.include benches/typical.inc
.param code=8
.param power_up=1
.param code_open=0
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
* 50 ohm source on the board's ground, load on VSS
* ---------------------------------------------------------------------------
RSOURCE IN  0   50
RLOAD   OUT VSS 50

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* Cap the step at 50 ps, so the 10 ns ramp is resolved and the 2 us run
* still takes seconds. Both supplies start at zero (uic from a dead part).
.control
save v(VCC_SOURCE) i(VVCC) i(LVCC) i(LVCCL) v(VCC) v(XDUT.COL) v(XDUT.E) v(XDUT.XCORE.XBUFFER.E2)
save @q.xdut.xcore.xstage.xq1a.qnpn13g2[ic] @q.xdut.xcore.xstage.xq1b.qnpn13g2[ic]
tran 50p 2.01u 0 50p uic

let vce_q1 = v(XDUT.COL) - v(XDUT.E)
let vce_q2 = v(VCC) - v(XDUT.XCORE.XBUFFER.E2)
let ic_q1  = @q.xdut.xcore.xstage.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xstage.xq1b.qnpn13g2[ic]
let supply_power = -v(VCC_SOURCE)*i(VVCC)

meas tran vce_q1_max MAX vce_q1
meas tran vce_q2_max MAX vce_q2
meas tran ic_1us     FIND ic_q1        AT=1.01u
meas tran ic_final   FIND ic_q1        AT=2.01u
meas tran power_end  FIND supply_power AT=2.01u
meas tran ve2_end    FIND v(XDUT.XCORE.XBUFFER.E2) AT=2.01u
meas tran vcc_end    FIND i(LVCC)       AT=2.01u
meas tran vccl_end   FIND i(LVCCL)      AT=2.01u

let vce_max = vce_q1_max
if vce_q2_max > vce_max
  let vce_max = vce_q2_max
end
let ic_err  = 100*abs(ic_1us/ic_final - 1)
let power   = 1e3*power_end
echo "ic_err_pct = $&ic_err"
echo "vce_max_v = $&vce_max"
echo "power_mw = $&power"
echo "q2_emitter_v = $&ve2_end"
let vcc_current  = 1e3*vcc_end
let vccl_current = 1e3*vccl_end
echo "vcc_ma = $&vcc_current"
echo "vccl_ma = $&vccl_current"
.endc
.end
