* table  collector current at the tester's operating point, for the trim table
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
* Read the operating point, not the end of the tester's transient: at the
* sign-off's reltol the transient reads Ic of two extractions of one layout,
* whose nets Magic numbers differently, about 1e-6 apart, enough to move the
* committed table's sixth decimal. Their operating points agree to 1e-10.
* Tighter tolerances make some codes fail gmin stepping.

.control
save @q.xdut.xcore.xstage.xq1a.qnpn13g2[ic] @q.xdut.xcore.xstage.xq1b.qnpn13g2[ic]
op

let ic_a = @q.xdut.xcore.xstage.xq1a.qnpn13g2[ic] + @q.xdut.xcore.xstage.xq1b.qnpn13g2[ic]
set numdgt = 10
print ic_a
.endc
.end
