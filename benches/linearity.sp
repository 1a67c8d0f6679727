* linearity  two-tone input IP3 of larlna at 4.0 and 4.1 GHz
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
* Two tones of -30 dBm each from 50 ohm on the board's ground, into 50 ohm on VSS
* ---------------------------------------------------------------------------
.param tone_dbm = -30
.param tone_peak = {sqrt(8*50*1e-3*10**(tone_dbm/10))}
VTONE1  SIGNAL 0     dc 0 sin(0 {tone_peak} 4.0G)
VTONE2  SIGNAL TONE2 dc 0 sin(0 {tone_peak} 4.1G)
RSOURCE TONE2  IN    50
RLOAD   OUT    VSS   50

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* Fourier sums over the last 10 ns, one whole period of the 100 MHz spacing,
* so the tones at 3.9, 4.0, 4.1 and 4.2 GHz fall on exact bins. Points come
* every 1 ps and the step is capped at 2 ps: against a 1 ps cap IIP3 moved
* 0.003 dB or less at tt, fast_cold and slow_hot_fast_rc, in half the time.
.control
save v(OUT) v(VSS)
tran 1p 15n 0 2p
linearize v(OUT) v(VSS)
let vout = v(OUT) - v(VSS)

let window = time ge 5n
let weight = mean(window)

let phase = 2*pi*3.9e9*time
let im3_low  = 2*sqrt((mean(vout*cos(phase)*window)/weight)^2 + (mean(vout*sin(phase)*window)/weight)^2)
let phase = 2*pi*4.0e9*time
let main_low = 2*sqrt((mean(vout*cos(phase)*window)/weight)^2 + (mean(vout*sin(phase)*window)/weight)^2)
let phase = 2*pi*4.1e9*time
let main_high = 2*sqrt((mean(vout*cos(phase)*window)/weight)^2 + (mean(vout*sin(phase)*window)/weight)^2)
let phase = 2*pi*4.2e9*time
let im3_high = 2*sqrt((mean(vout*cos(phase)*window)/weight)^2 + (mean(vout*sin(phase)*window)/weight)^2)

* IIP3 = Pin + (P1 - P3)/2, with each pair's mean in dB
let tone_peak = @VTONE1[sin][1]
let input_dbm = 10*log10(tone_peak^2/(8*50)/1e-3)
let main_db   = 10*log10(main_low*main_high)
let im3_db    = 10*log10(im3_low*im3_high)
let iip3      = input_dbm + (main_db - im3_db)/2
echo "iip3_dbm = $&iip3"
.endc
.end
