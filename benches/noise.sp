* noise  IEEE noise figure of larlna at 4 GHz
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
* Noiseless 50 ohm source on the board's ground, load on VSS
* ---------------------------------------------------------------------------
* Keep both resistors noiseless: NF then follows from the input-referred
* density against the 290 K source noise alone, at every corner temperature.
VSIGNAL SIGNAL 0   dc 0 ac 1
RSOURCE SIGNAL IN  50 noisy=0
RLOAD   OUT    VSS 50 noisy=0

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
noise v(OUT,VSS) VSIGNAL lin 1 4G 4G 1
setplot noise1
let source_density = 4*1.380649e-23*290*50
let nf_db = 10*log10(1 + inoise_spectrum^2/source_density)
echo "nf_4g_db = $&nf_db"

* Read the coils back from the simulated inductors: Le counts VSSIN's pin
let le_nh  = 1e9*(@l.xdut.xle.l1[inductance] + @lvssin[inductance])
let lch_nh = 1e9*@l.xdut.xlch.l1[inductance]
echo "le_nh = $&le_nh"
echo "lch_nh = $&lch_nh"
.endc
.end
