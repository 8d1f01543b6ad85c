standing current of the dumped output at the top of the narrow range

* supply and bias current
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u

* narrow range
Vwide wide_drive 0 0
Rwide wide_drive wide 1k

* +16 mV around the common mode, each side through 5k
Vdiff diff 0 16m
Vcm cm 0 {vdd/2+vcm_offset}
Einp inp_drive cm diff 0 0.5
Einn inn_drive cm diff 0 -0.5
Rinp inp_drive inp 5k
Rinn inn_drive inn 5k

Xbias vdd 0 ibias wide vbn vbp vbota vbcmp vref bias
Xgm vdd 0 inp inn wide vbn vbp outa outb gm_stage
Xbdia vdd 0 outa x vref vbota bdi
Xbdib vdd 0 outb dump vref vbota bdi

* trim dac at code 0, its inputs through 1k
Vtrim trim_drive 0 0
Rtrim trim_drive trim 1k
Xtrim vdd 0 vbn vbp trim trim trim trim trim trim outa trim_dac

* integration node held at 0.25 V in place of the capacitor
Vx x 0 0.25

* the dump current is read in a meter at the drain of the B injection
Vdump dump 0 0

* comparator tail devices on the comparator reference
Xcmp1 0 vbcmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmp2 0 vbcmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(vdump) v(outb) v(vref)
let current_na = -1
let outb_error_mv = -1000
op
let current_na = 1e9*i(vdump)
let outb_error_mv = 1e3*(v(outb) - v(vref))
if length(current_na) < 1
  echo "error: the operating point gave no dump current"
  quit 1
end
echo "current_na = $&current_na"
echo "outb_error_mv = $&outb_error_mv"
.endc
.end
