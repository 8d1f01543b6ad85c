gm stage transfer in the narrow and wide ranges

* supply and bias current
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u

* range select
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
save i(vx) v(diff) v(vref) v(vdd)

* narrow range, lsb of 7.8 uV
dc Vdiff -16m 16m 0.5m
let vin = v(diff)
let ix = i(vx)
let n = length(ix)
let mid = floor(n/2)
let gm_narrow = (ix[mid+1]-ix[mid-1])/(vin[mid+1]-vin[mid-1])
let i0 = ix[mid]
let slope = (ix[n-1]-ix[0])/(vin[n-1]-vin[0])
let fit_slope = mean((vin-mean(vin))*(ix-mean(ix)))/mean((vin-mean(vin))*(vin-mean(vin)))
if gm_narrow <= 0 | slope <= 0 | fit_slope <= 0
  echo "error: the narrow-range transfer does not rise"
  quit 1
end
let deviation = (ix - ix[0] - slope*(vin - vin[0]))/slope
let narrow_uv = 1e6*vecmax(abs(deviation))
let deviation = (ix - mean(ix) - fit_slope*(vin - mean(vin)))/fit_slope
let narrow_fit_uv = 1e6*vecmax(abs(deviation))
let vref_v = v(vref)[mid]
let supply = v(vdd)[0]
set gm_narrow = $&gm_narrow
set i0 = $&i0
set narrow_uv = $&narrow_uv
set narrow_fit_uv = $&narrow_fit_uv
set vref_v = $&vref_v

* wide range, lsb of 31.25 uV
alter Vwide dc = $&supply
dc Vdiff -64m 64m 2m
let vin = v(diff)
let ix = i(vx)
let n = length(ix)
let mid = floor(n/2)
let gm_wide = (ix[mid+1]-ix[mid-1])/(vin[mid+1]-vin[mid-1])
let i0_wide = ix[mid]
let slope = (ix[n-1]-ix[0])/(vin[n-1]-vin[0])
let fit_slope = mean((vin-mean(vin))*(ix-mean(ix)))/mean((vin-mean(vin))*(vin-mean(vin)))
if gm_wide <= 0 | slope <= 0 | fit_slope <= 0
  echo "error: the wide-range transfer does not rise"
  quit 1
end
let deviation = (ix - ix[0] - slope*(vin - vin[0]))/slope
let wide_uv = 1e6*vecmax(abs(deviation))
let deviation = (ix - mean(ix) - fit_slope*(vin - mean(vin)))/fit_slope
let wide_fit_uv = 1e6*vecmax(abs(deviation))

let ratio = $gm_narrow/gm_wide
let gm_narrow_us = 1e6*$gm_narrow
let gm_wide_us = 1e6*gm_wide
let i0_na = 1e9*$i0
let i0_wide_na = 1e9*i0_wide
let narrow_uv = $narrow_uv
let narrow_endpoint_lsb = narrow_uv/7.8
let narrow_fit_uv = $narrow_fit_uv
let narrow_fit_lsb = narrow_fit_uv/7.8
let wide_endpoint_lsb = wide_uv/31.25
let wide_fit_lsb = wide_fit_uv/31.25
let vref_v = $vref_v
echo "ratio = $&ratio"
echo "gm_narrow_us = $&gm_narrow_us"
echo "gm_wide_us = $&gm_wide_us"
echo "i0_na = $&i0_na"
echo "i0_wide_na = $&i0_wide_na"
echo "narrow_endpoint_uv = $&narrow_uv"
echo "narrow_endpoint_lsb = $&narrow_endpoint_lsb"
echo "narrow_fit_uv = $&narrow_fit_uv"
echo "narrow_fit_lsb = $&narrow_fit_lsb"
echo "wide_endpoint_uv = $&wide_uv"
echo "wide_endpoint_lsb = $&wide_endpoint_lsb"
echo "wide_fit_uv = $&wide_fit_uv"
echo "wide_fit_lsb = $&wide_fit_lsb"
echo "vref_v = $&vref_v"
.endc
.end
