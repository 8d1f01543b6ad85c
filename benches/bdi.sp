bdi loop stability with the gm stage attached

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Vwide wide_source 0 0
Rwide wide_source wide 1k
Xbias vdd 0 ibias wide vbn vbp vbota vbcmp vref bias

* differential input around the common mode, each side through 1k
* the control section sets it for the target current from this corner's own Gm and I0
Vdiff diff 0 0
Vcm cm 0 {vdd/2 + vcm_offset}
Einp inp_source cm diff 0 0.5
Einn inn_source cm diff 0 -0.5
Rinp inp_source inp 1k
Rinn inn_source inn 1k
Xgm vdd 0 inp inn wide vbn vbp outa outb gm_stage

* injection into the integrator stand-in, 4 pF held near 0.25 V
* the current into x is read across the 1 Meg hold resistor
Xinja vdd 0 outa x vref vbota bdi
Xcap x 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
Rhold x hold 1meg
Vhold hold 0 {0.25 - iin * 1meg}
Xinjb vdd 0 outb 0 vref vbota bdi

* trim dac at code 0, its inputs through 1k
Vtrim trim_drive 0 0
Rtrim trim_drive trim 1k
Xtrim vdd 0 vbn vbp trim trim trim trim trim trim outa trim_dac

* loop break across the gate link of the x side injection
* the floating source across the link equals a series voltage source of its value times the link resistance
Ifloat xinja.ota xinja.gate dc 0 ac 0
Ishunt 0 xinja.ota dc 0 ac 0

.control
set num_threads=1
save v(xinja.ota) v(xinja.gate) v(outa) v(vref) v(x) v(hold) v(diff)

* input for the target current, Newton steps from 0 V on this corner's own transfer
* values cross analyses as variables, because each op starts a new plot
op
let target = (0.25 - v(hold)) / 1meg
let vd = v(diff)
set target = "$&target"
set vd = "$&vd"
repeat 4
  alter vdiff dc = $vd
  op
  let current = (v(x) - v(hold)) / 1meg
  set current = "$&current"
  let vd_step = $vd + 0.5m
  alter vdiff dc = $&vd_step
  op
  let gm = ((v(x) - v(hold)) / 1meg - $current) / 0.5m
  if gm <= 0
    echo "error: the chain's transconductance is not positive"
    quit 1
  end
  let vd_next = $vd + ($target - $current) / gm
  set vd = "$&vd_next"
end
alter vdiff dc = $vd
op
let current = (v(x) - v(hold)) / 1meg
if abs(current - $target) > 0.01 * $target
  echo "error: the loop current did not reach its target"
  quit 1
end
let iin_na = 1e9 * current
let vdiff_mv = 1e3 * $vd
echo "iin_na = $&iin_na"
echo "vdiff_mv = $&vdiff_mv"

* link resistance from a dc current around the link, which leaves the loop undisturbed
alter ifloat dc=1u
op
let rlink = (v(xinja.gate) - v(xinja.ota)) / 1u
echo "rlink = $&rlink"
print v(outa) v(vref) v(xinja.gate) v(x)
alter ifloat dc=0
set link = "$&rlink"

* tian injections, voltage then current
let scale = 1 / rlink
alter ifloat acmag=$&scale
ac dec 20 10 1g
let vu = v(xinja.ota)
let iu = -((v(xinja.ota) - v(xinja.gate)) / $link + 1 / $link)
set first_ac = $curplot
alter ifloat acmag=0
alter ishunt acmag=1
ac dec 20 10 1g
let vv = v(xinja.ota)
let iv = -(v(xinja.ota) - v(xinja.gate)) / $link
let d = 2 * ({$first_ac}.iu * vv - {$first_ac}.vu * iv) - {$first_ac}.vu - iv
let loop = -1 / (1 - 1 / d)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg when loop_db=0 fall=1
let pm_deg = 180 + phase_at_ugf
let dc_gain_db = loop_db[0]
echo "dc_loop_gain_db = $&dc_gain_db"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
