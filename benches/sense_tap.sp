* sense_tap  DC resistance of the sense tap from VCCL to SENSE

* ---------------------------------------------------------------------------
* VCCL from the supply, a test current out of SENSE
* ---------------------------------------------------------------------------
* 10 uA keeps SENSE within 25 mV of VCCL, as under the tester's loop, with
* the body on VSS at its full reverse bias.
VVCCL   VCCL     0        dc {vdd}
VVSS    VSS      0        dc 0
VSENSE  SENSE    SENSE_IN dc 0
ITEST   SENSE_IN VSS      dc 10u

XDUT    VCCL SENSE VSS  lna_sense

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
op
let tap = (v(VCCL) - v(SENSE)) / i(VSENSE) / 1k
echo "tap_kohm = $&tap"
.endc
.end
