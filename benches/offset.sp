gm stage input offset in the narrow range

* supply and bias current
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u

* narrow range
Vwide wide_drive 0 0
Rwide wide_drive wide 1k

* differential input around the common mode, each side through 5k
Vdiff diff 0 0
Vcm cm 0 {vdd/2+vcm_offset}
Einp inp_drive cm diff 0 0.5
Einn inn_drive cm diff 0 -0.5
Rinp inp_drive inp 5k
Rinn inn_drive inn 5k

Xbias vdd 0 ibias wide vbn vbp vbota vbcmp vref bias
Xgm vdd 0 inp inn wide vbn vbp outa outb gm_stage
Xbdia vdd 0 outa x vref vbota bdi
Xbdib vdd 0 outb 0 vref vbota bdi

* trim dac at code 0, its inputs through 1k
Vtrim trim_drive 0 0
Rtrim trim_drive trim 1k
Xtrim vdd 0 vbn vbp trim trim trim trim trim trim outa trim_dac

* integration node held at 0.25 V in place of the capacitor
Vx x 0 0.25

* comparator tail devices on the comparator reference
Xcmp1 0 vbcmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmp2 0 vbcmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(vx) v(diff)

* offset of the output current against its nominal 72 nA, through this sample's own gm
dc Vdiff -1m 1m 1m
let vin = v(diff)
let ix = i(vx)
let gm = (ix[2]-ix[0])/(vin[2]-vin[0])
let vos_mv = 1e3*(ix[1] - 72n)/gm
let gm_us = 1e6*gm
let ix_na = 1e9*ix[1]
echo "vos_mv = $&vos_mv"
echo "gm_us = $&gm_us"
echo "ix_na = $&ix_na"
.endc
.end
