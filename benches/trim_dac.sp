trim dac transfer, leakage and noise on the gm stage chain

* sparse for .noise, and a gmin far below the leakage of interest
* The default 1e-12 S across every junction would add about 1 pA a switch on OUTA.
.options sparse gmin=1e-15

* supplies and bias currents, the dac on its own supply so that its current can be read
Vdd vdd 0 {vdd}
Vdd_trim vdd_trim 0 {vdd}
Ibias vdd ibias 1u
Ibias_ref vdd ibias_ref 1u

* narrow range
Vwide wide_drive 0 0
Rwide wide_drive wide 1k

* differential input around the common mode, each side through 5k
* the source resistors are kept noiseless so that only the circuit is counted
Vdiff diff 0 dc 0 ac 1
Vcm cm 0 {vdd/2+vcm_offset}
Einp inp_drive cm diff 0 0.5
Einn inn_drive cm diff 0 -0.5
Rinp inp_drive inp 5k noisy=0
Rinn inn_drive inn 5k noisy=0

* trim code, each input through 1k
Vtrim5 trim5_drive 0 0
Vtrim4 trim4_drive 0 0
Vtrim3 trim3_drive 0 0
Vtrim2 trim2_drive 0 0
Vtrim1 trim1_drive 0 0
Vtrim0 trim0_drive 0 0
Rtrim5 trim5_drive trim5 1k
Rtrim4 trim4_drive trim4 1k
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k

* the chain with the dac, whose own current is read in a meter at its output
Xbias vdd 0 ibias wide vbn vbp vbota vbcmp vref bias
Xgm vdd 0 inp inn wide vbn vbp outa outb gm_stage
Xbdia vdd 0 outa x vref vbota bdi
Xbdib vdd 0 outb 0 vref vbota bdi
Xtrim vdd_trim 0 vbn vbp trim5 trim4 trim3 trim2 trim1 trim0 trim_out trim_dac
Vmeter trim_out outa 0

* integration node held at 0.25 V, its current and the dac's read as 1 V per uA
Vx x 0 0.25
Hx sense 0 Vx 1e6
Hdac sense_dac 0 Vmeter 1e6

* the same chain with the dac left out, on the same input
Xbias_ref vdd 0 ibias_ref wide vbn_ref vbp_ref vbota_ref vbcmp_ref vref_ref bias
Xgm_ref vdd 0 inp inn wide vbn_ref vbp_ref outa_ref outb_ref gm_stage
Xbdia_ref vdd 0 outa_ref x_ref vref_ref vbota_ref bdi
Xbdib_ref vdd 0 outb_ref 0 vref_ref vbota_ref bdi
Vx_ref x_ref 0 0.25
Hx_ref sense_ref 0 Vx_ref 1e6

* comparator tail devices on each comparator reference
Xcmp1 0 vbcmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmp2 0 vbcmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmp1_ref 0 vbcmp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmp2_ref 0 vbcmp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op
let supply = v(vdd)
let supply_na = -1e9*i(vdd_trim)
set supply = "$&supply"
set supply_na = "$&supply_na"

* every code from -32 to 31, an operating point each
* values cross analyses as variables, because each op starts a new plot
set currents = ( )
set dac_currents = ( )
set reference = 0
set trim_code = -32
repeat 64
  let code_value = $trim_code
  let word = code_value + 64*(code_value lt 0)
  let level5 = $supply*floor(word/32)
  let level4 = $supply*(floor(word/16) % 2)
  let level3 = $supply*(floor(word/8) % 2)
  let level2 = $supply*(floor(word/4) % 2)
  let level1 = $supply*(floor(word/2) % 2)
  let level0 = $supply*(word % 2)
  alter vtrim5 dc = $&level5
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  let next = code_value + 1
  set trim_code = "$&next"
  op
  let current = i(vx)
  let dac_current = i(vmeter)
  let reference = i(vx_ref)
  set currents = ( $currents "$&current" )
  set dac_currents = ( $dac_currents "$&dac_current" )
  set reference = "$&reference"
end

setplot const
let current = vector(64)
let dac_current = vector(64)
let count = 0
foreach value $currents
  let current[count] = $value
  let count = count + 1
end
if count ne 64
  echo "error: the code sweep gave $&count operating points of 64"
  quit 1
end
let count = 0
foreach value $dac_currents
  let dac_current[count] = $value
  let count = count + 1
end
if count ne 64
  echo "error: the code sweep gave $&count dac currents of 64"
  quit 1
end

* transfer into the integrator, index 32 is code 0
* the line runs through the end codes
let step = (current[63] - current[0])/63
if step le 0
  echo "error: the integrator current does not rise from code -32 to 31"
  quit 1
end
let dnl = (current[1,63] - current[0,62])/step - 1
let inl = (current - current[0] - step*vector(64))/step
let step_na = 1e9*step
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let full_positive_na = 1e9*(current[63] - current[32])
let full_negative_na = 1e9*(current[0] - current[32])
let zero_pa = 1e12*dac_current[32]

* every input low is code 0 and every input high is code -1, both against the chain without the dac
let leak_low_pa = 1e12*(current[32] - $reference)
let high_na = 1e9*(current[31] - $reference)
let supply_na = $supply_na

echo "step_na = $&step_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "full_positive_na = $&full_positive_na"
echo "full_negative_na = $&full_negative_na"
echo "zero_pa = $&zero_pa"
echo "leak_low_pa = $&leak_low_pa"
echo "high_na = $&high_na"
echo "supply_na = $&supply_na"

* chain transconductance at full positive code
alter vtrim5 dc = 0
alter vtrim4 dc = $supply
alter vtrim3 dc = $supply
alter vtrim2 dc = $supply
alter vtrim1 dc = $supply
alter vtrim0 dc = $supply
dc vdiff -1m 1m 1m
let gm = (i(vx)[2] - i(vx)[0])/2m
if gm le 0
  echo "error: the chain transconductance at full positive code is not positive"
  quit 1
end
set gm = "$&gm"

* input-referred noise through the 1 ms window from 1 Hz, with the dac and without
* the dac's share is the difference in power of the two chains, which keeps its correlation with the
* references; its own output noise over Gm is printed beside it
noise v(sense) vdiff dec 20 1 1e6
setplot previous
let f = frequency
let n = length(f)
let x = pi*f*1m
let psd = inoise_spectrum^2*(sin(x)/x)^2
let power = mean(0.5*(psd[1,n-1] + psd[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n - 1)
set with_dac = "$&power"

noise v(sense_ref) vdiff dec 20 1 1e6
setplot previous
let f = frequency
let n = length(f)
let x = pi*f*1m
let psd = inoise_spectrum^2*(sin(x)/x)^2
let power = mean(0.5*(psd[1,n-1] + psd[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n - 1)
set without_dac = "$&power"

noise v(sense_dac) vdiff dec 20 1 1e6
setplot previous
let f = frequency
let n = length(f)
let x = pi*f*1m
let psd = (onoise_spectrum/1e6/$gm)^2*(sin(x)/x)^2
let power = mean(0.5*(psd[1,n-1] + psd[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n - 1)

let excess = $with_dac - $without_dac
if excess le 0 | power le 0
  echo "error: the dac adds no noise to the chain"
  quit 1
end
let noise_share_uvrms = 1e6*sqrt(excess)
let noise_dac_uvrms = 1e6*sqrt(power)
let noise_chain_uvrms = 1e6*sqrt($with_dac)
let gm_us = 1e6*$gm
echo "gm_us = $&gm_us"
echo "noise_chain_uvrms = $&noise_chain_uvrms"
echo "noise_share_uvrms = $&noise_share_uvrms"
echo "noise_dac_uvrms = $&noise_dac_uvrms"
.endc
.end
