comparator delay, trip point, hysteresis, current and noise

.options sparse

* supplies
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}

* bias reference, one unit diode at 1 uA
Xref vbcmp vbcmp aux aux sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iref vbcmp 0 1u

* threshold through a 5k source, held except for the residue-direction ramp
Vth ramp_m 0 pwl(0u 0.5 200u 0.5 210u 0.255 220u 0.255 320u 0.245 321u 0.5)
Rth ramp_m inm 5k
Cth inm 0 0.2p

* sense input through a 5k source and an on switch
* 0 to 320 us: slow ramps at 0.1 mV/us for the static trip points
* from 330 us: fold at 34 mV/us, overload fold 1 us after the swap, fold at 2 mV/us
Vsense ramp_p 0 dc 0.5 ac 1 pwl(0u 0.495 100u 0.505 200u 0.495 210u 0.25 320u 0.25 321u 0.47 331u 0.47
+ 332.471u 0.52 332.5u 0.52 332.51u 0 333.61u 0.55 333.62u 0.55 333.63u 0
+ 334.2u 0.49 344.2u 0.51 344.4u 0.51 344.41u 0)
Rsense ramp_p plate 5k
Cplate plate 0 0.2p
Xswitch plate aux inp 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xdut vdd 0 inp inm vbcmp out comparator
Xdut_wires 0 inp inm xdut.tail xdut.pre_a xdut.pre_b xdut.hyst xdut.tail2 xdut.amp_a xdut.amp_b xdut.mid_a xdut.mid_b xdut.latch_a xdut.latch_b xdut.mirror xdut.drive xdut.outb out comparator_wires

* kit inverter load
Xload out 0 0 aux aux outb sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* input noise at balance, preamp output (second stage) over its low-frequency gain
noise v(xdut.amp_b, xdut.amp_a) vsense dec 20 1 10g
setplot noise2
set noise_out = "$&onoise_total"
ac dec 1 10 10
let gain = abs(v(xdut.amp_b) - v(xdut.amp_a))
let comp_noise_uv = 1e6 * $noise_out / gain
echo "preamp_gain = $&gain"
echo "comp_noise_uv = $&comp_noise_uv"

* output spectrum over the low-frequency gain squared, which integrates to comp_noise_uv
set gain_value = "$&gain"
setplot noise1
let comp_psd = onoise_spectrum * onoise_spectrum / ($gain_value * $gain_value)
wrdata comparator_noise.txt comp_psd
let comp_noise_1hz_nv = 1e9 * sqrt(comp_psd[0])
echo "comp_noise_1hz_nv = $&comp_noise_1hz_nv"

* one transient for the static trips and the delays
alter vsense dc=0.495
save v(vdd) v(inp) v(inm) v(out) i(vdd)
tran 2n 345u

* sentinels, so that a failed measurement cannot pass an old value
let vrise = 1
let vfall = 1
let vresidue = 1
let tcross1 = -1
let tout1 = -1
let tcross2 = -1
let tout2 = -1
let tcross3 = -1
let tout3 = -1
let tdrop = -1

let half = 0.5 * v(vdd)[0]
let diff = v(inp) - v(inm)
meas tran vrise find diff when v(out)=$&half rise=1
meas tran vfall find diff when v(out)=$&half fall=1 from=100u
meas tran vresidue find diff when v(out)=$&half rise=1 from=210u
if vrise > 0.5 or vfall > 0.5 or vresidue > 0.5
  echo "error: a static trip of the comparator was not found"
  quit 1
end
let trip_mv = 1000 * vrise
let hyst_mv = 1000 * (vrise - vfall)
let trip_inm_mv = 1000 * vresidue

* delays counted from the static trip, because the trip itself is the same at every current
let vtrip = 0.5 + vrise
meas tran tcross1 when v(inp)=$&vtrip rise=1 from=331u
meas tran tout1 when v(out)=$&half rise=1 from=331u
meas tran tcross2 when v(inp)=$&vtrip rise=1 from=332.52u
meas tran tout2 when v(out)=$&half rise=1 from=332.52u
meas tran tcross3 when v(inp)=$&vtrip rise=1 from=333.64u
meas tran tout3 when v(out)=$&half rise=1 from=333.64u
meas tran tdrop when v(out)=$&half fall=1 from=332.5u
if tcross1 < 0 or tout1 < 0 or tcross2 < 0 or tout2 < 0 or tcross3 < 0 or tout3 < 0 or tdrop < 0
  echo "error: a fold crossing or an output edge was not found"
  quit 1
end
meas tran idle avg i(vdd) from=330.5u to=330.95u
meas tran ihigh avg i(vdd) from=344.25u to=344.39u
let delay_fast_ns = 1e9 * (tout1 - tcross1)
let delay_overload_ns = 1e9 * (tout2 - tcross2)
let delay_slow_ns = 1e9 * (tout3 - tcross3)
let release_ns = 1e9 * (tdrop - 332.5u)
let current_ua = -1e6 * idle
let current_high_ua = -1e6 * ihigh

echo "trip_mv = $&trip_mv"
echo "hyst_mv = $&hyst_mv"
echo "trip_inm_mv = $&trip_inm_mv"
echo "delay_fast_ns = $&delay_fast_ns"
echo "delay_slow_ns = $&delay_slow_ns"
echo "delay_overload_ns = $&delay_overload_ns"
echo "release_ns = $&release_ns"
echo "current_ua = $&current_ua"
echo "current_high_ua = $&current_high_ua"
.endc
.end
