* amplify  transient gain of larlna at 4 GHz, -30 dBm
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
* -30 dBm available from 50 ohm on the board's ground, into 50 ohm on VSS
* ---------------------------------------------------------------------------
.param signal_dbm = -30
.param signal_peak = {sqrt(8*50*1e-3*10**(signal_dbm/10))}
VSIGNAL SIGNAL 0   dc 0 sin(0 {signal_peak} 4G)
RSOURCE SIGNAL IN  50
RLOAD   OUT    VSS 50

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* Take the 4 GHz component over the last 16 periods, after the coupling
* capacitors have settled from the operating point. Points come every 1 ps
* and the step is capped at 2 ps, 125 a period: against a 1 ps cap the gain
* moved 0.001 to 0.002 dB at tt, fast_cold and slow_hot_fast_rc, in half
* the time.
.control
save v(OUT) v(VSS)
tran 1p 10n 0 2p
linearize v(OUT) v(VSS)
let vout = v(OUT) - v(VSS)

let window  = time ge 6n
let phase   = 2*pi*4e9*time
let cos_sum = mean(vout*cos(phase)*window)/mean(window)
let sin_sum = mean(vout*sin(phase)*window)/mean(window)
let out_peak = 2*sqrt(cos_sum^2 + sin_sum^2)

* transducer gain: 2 Vout / Vsource for equal 50 ohm ends
let gain_db = 20*log10(2*out_peak/@VSIGNAL[sin][1])
echo "gain_db = $&gain_db"
.endc
.end
