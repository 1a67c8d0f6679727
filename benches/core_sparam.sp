* core_sparam  S-parameters of the drawn core with its coils, code 8

* ---------------------------------------------------------------------------
* Supplies through 0.5 ohm and 1 nH, ground pins as in the macro's fixture
* ---------------------------------------------------------------------------
* Node 0 is the board's ground: VSS returns through 0.2 nH, Le's own ground
* VSSIN through 0.1 nH, which Le counts.
VVCC    VCC_SOURCE 0          dc {vdd}
RVCC    VCC_SOURCE VCC_WIRE   0.5
LVCC    VCC_WIRE   VCC        1n
RVCCL   VCC_SOURCE VCCL_WIRE  0.5
LVCCL   VCCL_WIRE  VCCL       1n
LGROUND VSS        0          0.2n
LVSSIN  VSSIN      0          0.1n

* ---------------------------------------------------------------------------
* Code 8 and PD low through 1 kohm
* ---------------------------------------------------------------------------
VCODE3  CODE3_SOURCE 0 dc {vlogic}
RCODE3  CODE3_SOURCE CODE3 1k
RCODE2  CODE2 0 1k
RCODE1  CODE1 0 1k
RCODE0  CODE0 0 1k
RPD     PD    0 1k

* ---------------------------------------------------------------------------
* Core, off-core coils and pads
* ---------------------------------------------------------------------------
XCORE   IN OUT VCC VCCL VSS E COL LT CODE0 CODE1 CODE2 CODE3 PD  larlna_core
XLE     E  VSSIN                                             coil l=0.2n
XLCH    LT COL                                               coil l=3n
CPADIN  IN  0   80f
CLOAD   OUT VSS 100f

* Source on the board's ground, load on VSS
VPORT1  IN  0   dc 0 ac 1 portnum 1 z0 50
VPORT2  OUT VSS dc 0 ac 0 portnum 2 z0 50

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
sp lin 300 0.1G 30G
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
meas sp s21_min MIN s21_db from=2G to=6G
meas sp s11_max MAX s11_db from=2G to=6G
echo "s21_min_db = $&s21_min"
echo "s11_max_db = $&s11_max"
.endc
.end
