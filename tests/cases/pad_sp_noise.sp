* pad_sp_noise  matched 3 dB resistive pad under sp noise and .noise
.temp 85

* ---------------------------------------------------------------------------
* T pad of power loss exactly 2 in 50 ohm
* ---------------------------------------------------------------------------
* Arms 50 (K - 1)/(K + 1), shunt 100 K/(K^2 - 1), K = sqrt(2)
.subckt pad a b
RA a m 8.578643763
RS m 0 141.4213562
RB m b 8.578643763
.ends pad

* ---------------------------------------------------------------------------
* 50 ohm ports for sp
* ---------------------------------------------------------------------------
XPORTED P1 P2 pad
VPORT1  P1 0 dc 0 ac 1 portnum 1 z0 50
VPORT2  P2 0 dc 0 ac 0 portnum 2 z0 50

* ---------------------------------------------------------------------------
* Noiseless 50 ohm source and load for .noise, as in the noise deck
* ---------------------------------------------------------------------------
XDRIVEN IN OUT pad
VSIGNAL SIGNAL 0   dc 0 ac 1
RSOURCE SIGNAL IN  50 noisy=0
RLOAD   OUT    0   50 noisy=0

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set numdgt=10
sp lin 3 1G 3G 1
let sp_nfmin_db = real(NFmin[1])
let sp_nf_db    = real(NF[1])
let sp_rn_ohm   = real(Rn[1])
let sp_sopt_re  = re(SOpt[1])
let sp_sopt_im  = im(SOpt[1])
print sp_nfmin_db sp_nf_db sp_rn_ohm sp_sopt_re sp_sopt_im

noise v(OUT) VSIGNAL lin 1 2G 2G 1
setplot noise1
let source_density = 4*1.380649e-23*290*50
let noise_nf_db = 10*log10(1 + inoise_spectrum^2/source_density)
print noise_nf_db
.endc
.end
