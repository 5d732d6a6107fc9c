Tolvex bias rails at power-up, under the array and under switching draw

.param tedge=2.5u period=4n

* supplies and reference ramp up together
vavdd avdd 0 pwl(0 0 0.5u {vdd})
iref avdd iref pwl(0 0 0.5u 100u)

xdut iref vbn vbc vbt vlo vsh vls vsl avdd 0 bias

* array at code 255 as the static load
xarray outp outn tpad
+ vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh
+ vsl vsl vsl vsl vsl vsl vsl vsl vsl vsl vsl vsl
+ vbt vbt vbt vbt vbt vbt vbt vbt vbt vbt vbt vbt
+ vlo vlo vlo vlo vlo vlo vlo vlo vlo vlo vlo vlo
+ vbn vbc vbt vlo 0 dac_array
vsensep avdd loadp 0
vsensen avdd loadn 0
xloadp loadp outp 0 rppd w=10u l=7.43u
xloadn loadn outn 0 rppd w=10u l=7.43u
vpad pad 0 {vdd - 0.24}
rpad pad tpad 50

* switching draw of a full-scale step, 0.7 pC out of vsh and into vsl, 0.2 pC out of vls
* The draw lands 1.6 ns after each latch clock edge, where the switches cross.
ish vsh 0 pwl(0 0 {tedge+1.6n} 0 {tedge+1.7n} 1.75m {tedge+2.0n} 1.75m {tedge+2.1n} 0)
isl 0 vsl pwl(0 0 {tedge+1.6n} 0 {tedge+1.7n} 1.75m {tedge+2.0n} 1.75m {tedge+2.1n} 0)
ils vls 0 pwl(0 0 {tedge+1.6n} 0 {tedge+1.7n} 0.5m {tedge+2.0n} 0.5m {tedge+2.1n} 0)

* the same draw every cycle, full-scale toggling at 250 MS/s
ishr vsh 0 pulse(0 1.75m {tedge+0.5u+1.6n} 0.1n 0.1n 0.3n {period})
islr 0 vsl pulse(0 1.75m {tedge+0.5u+1.6n} 0.1n 0.1n 0.3n {period})
ilsr vls 0 pulse(0 0.5m {tedge+0.5u+1.6n} 0.1n 0.1n 0.3n {period})

.control
save v(vbn) v(vbc) v(vbt) v(vlo) v(vsh) v(vls) v(vsl) v(iref) vavdd#branch vsensep#branch vsensen#branch
tran 5n 3.2u

* rails settled before any draw
meas tran vbn_dc find v(vbn) at=2.4u
meas tran vbc_dc find v(vbc) at=2.4u
meas tran vbt_dc find v(vbt) at=2.4u
meas tran vlo_dc find v(vlo) at=2.4u
meas tran vsh_dc find v(vsh) at=2.4u
meas tran vls_dc find v(vls) at=2.4u
meas tran vsl_dc find v(vsl) at=2.4u
meas tran viref find v(iref) at=2.4u
meas tran idd avg vavdd#branch from=2u to=2.4u
meas tran ioutp find vsensep#branch at=2.4u
meas tran ioutn find vsensen#branch at=2.4u
let idd_ma = (-idd - ioutp - ioutn) * 1000
let swing_v = vsh_dc - vsl_dc
print idd_ma swing_v

* array current at code 255 against 255 and 51 units
let main_ma = ioutp * 1000
let comp_ma = ioutn * 1000
let unit_ua = ioutp / 255 * 1e6
print main_ma comp_ma unit_ua

* one full-scale step
meas tran vsh_pre find v(vsh) at=2.5u
meas tran vsh_min min v(vsh) from=2.5u to=2.51u
meas tran vsh_end find v(vsh) at=2.5035u
meas tran vsl_pre find v(vsl) at=2.5u
meas tran vsl_max max v(vsl) from=2.5u to=2.51u
meas tran vsl_end find v(vsl) at=2.5035u
meas tran vls_pre find v(vls) at=2.5u
meas tran vls_end find v(vls) at=2.5035u
let vsh_droop_mv = (vsh_pre - vsh_min) * 1000
let vsh_left_mv = (vsh_pre - vsh_end) * 1000
let vsl_peak_mv = (vsl_max - vsl_pre) * 1000
let vsl_left_mv = (vsl_end - vsl_pre) * 1000
let vls_left_mv = (vls_pre - vls_end) * 1000
print vsh_droop_mv vsh_left_mv vsl_peak_mv vsl_left_mv vls_left_mv

* slope left at the sample, what the common nodes see
let dvsh = deriv(v(vsh))
let dvsl = deriv(v(vsl))
meas tran vsh_slope find dvsh at=2.5035u
meas tran vsl_slope find dvsl at=2.5035u
let vsh_slope_mv_ns = abs(vsh_slope) * 1e-6
let vsl_slope_mv_ns = abs(vsl_slope) * 1e-6
print vsh_slope_mv_ns vsl_slope_mv_ns

* sag under toggling every cycle, last period of 200
meas tran vsh_busy avg v(vsh) from=3.196u to=3.2u
meas tran vsl_busy avg v(vsl) from=3.196u to=3.2u
let vsh_busy_mv = (vsh_pre - vsh_busy) * 1000
let vsl_busy_mv = (vsl_busy - vsl_pre) * 1000
print vsh_busy_mv vsl_busy_mv

* rails under their own names, last because a vector named as a node hides its waveform
echo vbn = $&vbn_dc
echo vbc = $&vbc_dc
echo vbt = $&vbt_dc
echo vlo = $&vlo_dc
echo vsh = $&vsh_dc
echo vls = $&vls_dc
echo vsl = $&vsl_dc
.endc

.end
