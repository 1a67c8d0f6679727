* esd_pad  pad capacitance and clamping of the ESD pair

* ---------------------------------------------------------------------------
* Rails
* ---------------------------------------------------------------------------
VVDD    VDD 0  dc {vdd}
VVSS    VSS 0  dc 0

* ---------------------------------------------------------------------------
* Pad at 0 V DC, as IN and OUT sit behind their coupling capacitors
* ---------------------------------------------------------------------------
XPAIR   PAD VDD VSS  lna_esd
VPAD    PAD 0  dc 0 ac 1

* ---------------------------------------------------------------------------
* Second pair with 5 mA forced into and out of its pad
* ---------------------------------------------------------------------------
XCLAMP  FORCED VDD VSS  lna_esd
IFORCE  0 FORCED  dc 0

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
ac lin 1 4G 4G
let pad_c = imag(-i(vpad)) / (2 * pi * frequency)
let pad_ff = pad_c * 1e15
echo "pad_ff = $&pad_ff"

dc IFORCE -5m 5m 10m
let above = v(forced)[1] - v(vdd)[1]
let below = v(vss)[0] - v(forced)[0]
echo "clamp_above_v = $&above"
echo "clamp_below_v = $&below"
.endc
.end
