* noise  IEEE noise figure of larlna at 4 GHz
.include benches/typical.inc
.param code=8
.param power_up=0
.param lground=0.2n
.include benches/fixture.inc

* ---------------------------------------------------------------------------
* VCCL joins VCC off chip, through its own pad and wire
* ---------------------------------------------------------------------------
RVCCL   VCC_SOURCE VCCL_WIRE 0.5
LVCCL   VCCL_WIRE  VCCL      1n

* ---------------------------------------------------------------------------
* Noiseless 50 ohm source and load
* ---------------------------------------------------------------------------
* Keep both resistors noiseless: NF then follows from the input-referred
* density against the 290 K source noise alone, at every corner temperature.
VSIGNAL SIGNAL VSS dc 0 ac 1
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
.endc
.end
