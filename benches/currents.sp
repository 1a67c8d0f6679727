* currents  worst currents of the high-current paths, schematic only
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
* 50 ohm source on the board's ground, load on VSS
* ---------------------------------------------------------------------------
RSOURCE IN  0   50
RLOAD   OUT VSS 50

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* Probe devices by their schematic names: an extracted core renumbers its
* resistors, so this deck runs on the schematic alone (make currents).
.control
save @n.xdut.xcore.xstage.xrc.nr1[ibody] @n.xdut.xcore.xbuffer.xre.nr1[ibody]
save @n.xdut.xcore.xtrim.xrfix1.nr1[ibody] @n.xdut.xcore.xtrim.xr0a.nr1[ibody]
save @n.xdut.xcore.xtrim.xr1.nr1[ibody] @n.xdut.xcore.xtrim.xr2a.nr1[ibody]
save @n.xdut.xcore.xtrim.xr3a.nr1[ibody]
save @q.xdut.xcore.xstage.xq1a.qnpn13g2[ic] @q.xdut.xcore.xstage.xq1b.qnpn13g2[ic]
save @q.xdut.xcore.xstage.xq1a.qnpn13g2[ie] @q.xdut.xcore.xstage.xq1b.qnpn13g2[ie]
save @q.xdut.xcore.xbuffer.xq2.qnpn13g2[ic] @q.xdut.xcore.xbuffer.xq2.qnpn13g2[ie]
tran 100p 100n 0 100p

let rc_ma        = 1e3*abs(@n.xdut.xcore.xstage.xrc.nr1[ibody])
let re_ma        = 1e3*abs(@n.xdut.xcore.xbuffer.xre.nr1[ibody])
let rfix_unit_ma = 1e3*abs(@n.xdut.xcore.xtrim.xrfix1.nr1[ibody])
let bit0_ma      = 1e3*abs(@n.xdut.xcore.xtrim.xr0a.nr1[ibody])
let bit1_ma      = 1e3*abs(@n.xdut.xcore.xtrim.xr1.nr1[ibody])
let bit2_ma      = 2e3*abs(@n.xdut.xcore.xtrim.xr2a.nr1[ibody])
let bit3_ma      = 4e3*abs(@n.xdut.xcore.xtrim.xr3a.nr1[ibody])
let q1_ic_ma     = 1e3*(@q.xdut.xcore.xstage.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xstage.xq1b.qnpn13g2[ic])
let q1_ie_ma     = 1e3*abs(@q.xdut.xcore.xstage.xq1a.qnpn13g2[ie] + @q.xdut.xcore.xstage.xq1b.qnpn13g2[ie])
let q2_ic_ma     = 1e3*@q.xdut.xcore.xbuffer.xq2.qnpn13g2[ic]
let q2_ie_ma     = 1e3*abs(@q.xdut.xcore.xbuffer.xq2.qnpn13g2[ie])

meas tran rc        FIND rc_ma        AT=100n
meas tran re        FIND re_ma        AT=100n
meas tran rfix_unit FIND rfix_unit_ma AT=100n
meas tran bit0      FIND bit0_ma      AT=100n
meas tran bit1      FIND bit1_ma      AT=100n
meas tran bit2      FIND bit2_ma      AT=100n
meas tran bit3      FIND bit3_ma      AT=100n
meas tran q1_ic     FIND q1_ic_ma     AT=100n
meas tran q1_ie     FIND q1_ie_ma     AT=100n
meas tran q2_ic     FIND q2_ic_ma     AT=100n
meas tran q2_ie     FIND q2_ie_ma     AT=100n
echo "rc_ma = $&rc"
echo "re_ma = $&re"
echo "rfix_unit_ma = $&rfix_unit"
echo "bit0_ma = $&bit0"
echo "bit1_ma = $&bit1"
echo "bit2_ma = $&bit2"
echo "bit3_ma = $&bit3"
echo "q1_ic_ma = $&q1_ic"
echo "q1_ie_ma = $&q1_ie"
echo "q2_ic_ma = $&q2_ic"
echo "q2_ie_ma = $&q2_ie"
.endc
.end
