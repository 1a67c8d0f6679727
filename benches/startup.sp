* startup  supply ramp from zero: settling, peak VCE and power
.include benches/typical.inc
.param code=8
.param power_up=1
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
* 50 ohm source on the board's ground, load on VSS
* ---------------------------------------------------------------------------
RSOURCE IN  0   50
RLOAD   OUT VSS 50

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* Two runs from a dead part (uic, both supplies at zero). The first, 100 ns
* with the step capped at 50 ps, resolves the supplies' ring and the peak
* VCE at the end of the 10 ns ramp. The second, the whole 2 us with the step
* capped at 1 ns, gives the settling, power and currents, and any late peak:
* past 50 ns the part is settled. At tt the pair gave the single 50 ps run's
* figures to the printed digits (peak VCE 1.14315 V, at 10 ns) in 48 s
* against 350 s. The peak VCE is the greater of the two runs'.
.control
save v(VCC_SOURCE) i(VVCC) i(LVCC) i(LVCCL) v(VCC) v(XDUT.COL) v(XDUT.E) v(XDUT.XCORE.XBUFFER.E2)
save v(XDUT.XCORE.XBUFFER.VCCB)
save @q.xdut.xcore.xstage.xq1a.qnpn13g2[ic] @q.xdut.xcore.xstage.xq1b.qnpn13g2[ic]
tran 50p 100n 0 50p uic

let vce_q1 = v(XDUT.COL) - v(XDUT.E)
let vce_q2 = v(XDUT.XCORE.XBUFFER.VCCB) - v(XDUT.XCORE.XBUFFER.E2)
meas tran ramp_q1_max MAX vce_q1
meas tran ramp_q2_max MAX vce_q2
set ramp_q1 = $&ramp_q1_max
set ramp_q2 = $&ramp_q2_max

tran 50p 2.01u 0 1n uic

let vce_q1 = v(XDUT.COL) - v(XDUT.E)
let vce_q2 = v(XDUT.XCORE.XBUFFER.VCCB) - v(XDUT.XCORE.XBUFFER.E2)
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
if $ramp_q1 > vce_max
  let vce_max = $ramp_q1
end
if $ramp_q2 > vce_max
  let vce_max = $ramp_q2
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
