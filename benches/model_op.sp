* model_op  operating point of larlna for the hybrid-pi model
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
* 50 ohm source on the board's ground, load on VSS, as the noise deck
* ---------------------------------------------------------------------------
VSIGNAL SIGNAL 0   dc 0 ac 1
RSOURCE SIGNAL IN  50 noisy=0
RLOAD   OUT    VSS 50 noisy=0

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* Print each npn13G2's operating point, the model parameters that its
* resistances take their temperature from, its substrate network and its
* temperature rise (the thermal node's voltage, in kelvin).
.control
op

foreach parameter ic ib gm gpi gx cbe cbc cbep cbcp
    let value = @q.xdut.xcore.xstage.xq1a.qnpn13g2[$parameter]
    echo "q1a_$parameter = $&value"
    let value = @q.xdut.xcore.xstage.xq1b.qnpn13g2[$parameter]
    echo "q1b_$parameter = $&value"
    let value = @q.xdut.xcore.xbuffer.xq2.qnpn13g2[$parameter]
    echo "q2_$parameter = $&value"
end

foreach parameter rbx rcx rci re rbp cbeo cbco xrbx xrcx xre tnom
    let value = @xdut.xcore.xstage.xq1a:npn13g2_nx_vbic[$parameter]
    echo "q1a_$parameter = $&value"
    let value = @xdut.xcore.xstage.xq1b:npn13g2_nx_vbic[$parameter]
    echo "q1b_$parameter = $&value"
    let value = @xdut.xcore.xbuffer.xq2:npn13g2_nx_vbic[$parameter]
    echo "q2_$parameter = $&value"
end

let value = @r.xdut.xcore.xstage.xq1a.rsub[resistance]
echo "q1a_rsub = $&value"
let value = @r.xdut.xcore.xstage.xq1b.rsub[resistance]
echo "q1b_rsub = $&value"
let value = @r.xdut.xcore.xbuffer.xq2.rsub[resistance]
echo "q2_rsub = $&value"
let value = @c.xdut.xcore.xstage.xq1a.csub[capacitance]
echo "q1a_csub = $&value"
let value = @c.xdut.xcore.xstage.xq1b.csub[capacitance]
echo "q1b_csub = $&value"
let value = @c.xdut.xcore.xbuffer.xq2.csub[capacitance]
echo "q2_csub = $&value"

let value = v(xdut.xcore.xstage.xq1a.t)
echo "q1a_rise = $&value"
let value = v(xdut.xcore.xstage.xq1b.t)
echo "q1b_rise = $&value"
let value = v(xdut.xcore.xbuffer.xq2.t)
echo "q2_rise = $&value"

* Ladder nodes, for the on-resistance of each switch
let value = v(VCCL)
echo "vccl_v = $&value"
let value = v(xdut.xcore.ladb)
echo "ladb_v = $&value"
let value = v(xdut.col)
echo "col_v = $&value"
let value = v(xdut.xcore.xtrim.n0)
echo "n0_v = $&value"
let value = v(xdut.xcore.xtrim.n1)
echo "n1_v = $&value"
let value = v(xdut.xcore.xtrim.n2)
echo "n2_v = $&value"
let value = v(xdut.xcore.xtrim.n3)
echo "n3_v = $&value"
let value = v(xdut.xcore.xtrim.nf)
echo "nf_v = $&value"

* Header of the buffer: its drop and the whole of VCC's current
let value = v(VCC)
echo "vcc_v = $&value"
let value = v(xdut.xcore.xbuffer.vccb)
echo "vccb_v = $&value"
let value = i(LVCC)
echo "vcc_a = $&value"
.endc
.end
