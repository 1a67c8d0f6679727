* tester  bias-sense reading of larlna at production trim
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

.include benches/tester.inc

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* Read at the end of a transient from the operating point, as the tester
* settles before it reads. The step is capped at 1 ns: the part sits at its
* operating point, and at tt the reading and Ic matched the 100 ps cap's to
* seven digits (69.24356 mV, 6.914984 mA) in a fifth of the time.
.control
save v(FORCE) v(VCCL_WIRE) v(SENSE)
save @q.xdut.xcore.xstage.xq1a.qnpn13g2[ic] @q.xdut.xcore.xstage.xq1b.qnpn13g2[ic]
tran 100p 200n 0 1n

let reading = v(FORCE) - v(VCCL_WIRE)
let ic_q1   = @q.xdut.xcore.xstage.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xstage.xq1b.qnpn13g2[ic]
meas tran bias_sense FIND reading  AT=200n
meas tran ic_end     FIND ic_q1    AT=200n
meas tran sense_end  FIND v(SENSE) AT=200n
echo "bias_sense_v = $&bias_sense"
echo "ic_a = $&ic_end"
echo "sense_v = $&sense_end"
.endc
.end
