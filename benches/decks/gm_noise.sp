gm stage noise referred to the input

.options sparse

* supply and bias current
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u

* narrow range
Vwide wide_drive 0 0
Rwide wide_drive wide 1k

* differential input around the common mode, each side through 5k
* the source resistors are kept noiseless so that only the circuit is counted
Vdiff diff 0 dc {vin} ac 1
Vcm cm 0 {vdd/2+vcm_offset}
Einp inp_drive cm diff 0 0.5
Einn inn_drive cm diff 0 -0.5
Rinp inp_drive inp 5k noisy=0
Rinn inn_drive inn 5k noisy=0

Xbias vdd 0 ibias wide vbn vbp vbota vbcmp vref bias
Xgm vdd 0 inp inn wide vbn vbp outa outb gm_stage
Xbdia vdd 0 outa x vref vbota bdi
Xbdib vdd 0 outb 0 vref vbota bdi

* trim dac at a code of TRIM[5:0] as an unsigned word, its inputs through 1k
.param trim_word = {trim_index}
Vtrim5 trim5_drive 0 {vdd*(floor(trim_word/32) - 2*floor(trim_word/64))}
Vtrim4 trim4_drive 0 {vdd*(floor(trim_word/16) - 2*floor(trim_word/32))}
Vtrim3 trim3_drive 0 {vdd*(floor(trim_word/8) - 2*floor(trim_word/16))}
Vtrim2 trim2_drive 0 {vdd*(floor(trim_word/4) - 2*floor(trim_word/8))}
Vtrim1 trim1_drive 0 {vdd*(floor(trim_word/2) - 2*floor(trim_word/4))}
Vtrim0 trim0_drive 0 {vdd*(trim_word - 2*floor(trim_word/2))}
Rtrim5 trim5_drive trim5 1k
Rtrim4 trim4_drive trim4 1k
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k
Xtrim vdd 0 vbn vbp trim5 trim4 trim3 trim2 trim1 trim0 outa trim_dac

* integration node held at 0.25 V, its current read as 1 V per uA
Vx x 0 0.25
Hx sense 0 Vx 1e6

* comparator tail devices on the comparator reference
Xcmp1 0 vbcmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmp2 0 vbcmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* 20 points a decade, so 1 kHz is point 60
noise v(sense) Vdiff dec 20 1 1e6
setplot noise1
let psd = inoise_spectrum*inoise_spectrum
wrdata {spectrum} psd
let f = frequency
let gm_noise_white_nv = 1e9*inoise_spectrum[60]
let gm_noise_1hz_nv = 1e9*inoise_spectrum[0]
let white_hz = f[60]
echo "gm_noise_white_nv = $&gm_noise_white_nv"
echo "gm_noise_1hz_nv = $&gm_noise_1hz_nv"
echo "white_point_hz = $&white_hz"
.endc
.end
