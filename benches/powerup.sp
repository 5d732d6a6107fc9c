Tolvex bias start-up, AVDD ramped from 0 under the whole converter

.include $ROOT/cells/tolvex_top.spice

.param ramp=1u

* avdd ramps from 0, vlevel carries its final value to the control block
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
vlevel level 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref avdd iref 100u

* pins static, clk high so the latches pass code 0
vclk clk_drive 0 {dvdd}
rclk clk_drive clk 100
vlow low_drive 0 0
rd0 low_drive d0 100
rd1 low_drive d1 100
rd2 low_drive d2 100
rd3 low_drive d3 100
rd4 low_drive d4 100
rd5 low_drive d5 100
rd6 low_drive d6 100
rd7 low_drive d7 100
rten low_drive ten 100
rtsel0 low_drive tsel0 100
rtsel1 low_drive tsel1 100
rtsel2 low_drive tsel2 100
rtsel3 low_drive tsel3 100
rtsel4 low_drive tsel4 100
rtsel5 low_drive tsel5 100
rtsel6 low_drive tsel6 100
rtsel7 low_drive tsel7 100
rtsel8 low_drive tsel8 100
rtsel9 low_drive tsel9 100
rtsel10 low_drive tsel10 100
rtsel11 low_drive tsel11 100

* the tester holds tpad 0.24 V below avdd as it rises
vtpad tpad_drive 0 pwl(0 0 {ramp} {vdd - 0.24})
rtpad tpad_drive tpad 50

xdut d0 d1 d2 d3 d4 d5 d6 d7 clk ten tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11
+ iref outp outn tpad avdd dvdd 0 tolvex_top
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
* operating point at full avdd
* The ramps are altered rather than given a dc value, because a dc value would also start
* the transient at full avdd.
let level = @vlevel[dc]
set full = "$&level"
let level = @vlevel[dc] - 0.24
set pad = "$&level"
alter @vavdd[pwl] = [ 0 $full 1 $full ]
alter @vtpad[pwl] = [ 0 $pad 1 $pad ]
op
let level = v(avdd)
echo "op_avdd = $&level"
let level = v(xdut.vbn)
set op_vbn = "$&level"
let level = v(xdut.vbc)
set op_vbc = "$&level"
let level = v(xdut.vbt)
set op_vbt = "$&level"
let level = v(xdut.vlo)
set op_vlo = "$&level"
let level = v(xdut.xcore.vsh)
set op_vsh = "$&level"
let level = v(xdut.xcore.vls)
set op_vls = "$&level"
let level = v(xdut.xcore.vsl)
set op_vsl = "$&level"

* ramp, then every rail 5 us after it against its operating point
alter @vavdd[pwl] = [ 0 0 1u $full ]
alter @vtpad[pwl] = [ 0 0 1u $pad ]
save v(avdd) v(xdut.vbn) v(xdut.vbc) v(xdut.vbt) v(xdut.vlo) v(xdut.xcore.vsh) v(xdut.xcore.vls) v(xdut.xcore.vsl)
tran 10n 6.05u
meas tran ramp_mid_v find v(avdd) at=0.5u
meas tran up_vbn find v(xdut.vbn) at=6u
let vbn_error_pct = 100 * abs(up_vbn - $op_vbn) / abs($op_vbn)
meas tran up_vbc find v(xdut.vbc) at=6u
let vbc_error_pct = 100 * abs(up_vbc - $op_vbc) / abs($op_vbc)
meas tran up_vbt find v(xdut.vbt) at=6u
let vbt_error_pct = 100 * abs(up_vbt - $op_vbt) / abs($op_vbt)
meas tran up_vlo find v(xdut.vlo) at=6u
let vlo_error_pct = 100 * abs(up_vlo - $op_vlo) / abs($op_vlo)
meas tran up_vsh find v(xdut.xcore.vsh) at=6u
let vsh_error_pct = 100 * abs(up_vsh - $op_vsh) / abs($op_vsh)
meas tran up_vls find v(xdut.xcore.vls) at=6u
let vls_error_pct = 100 * abs(up_vls - $op_vls) / abs($op_vls)
meas tran up_vsl find v(xdut.xcore.vsl) at=6u
let vsl_error_pct = 100 * abs(up_vsl - $op_vsl) / abs($op_vsl)
compose errors values $&vbn_error_pct $&vbc_error_pct $&vbt_error_pct $&vlo_error_pct $&vsh_error_pct $&vls_error_pct $&vsl_error_pct
let worst = vecmax(errors)

echo "op_vbn = $op_vbn"
echo "vbn_error_pct = $&vbn_error_pct"
echo "op_vbc = $op_vbc"
echo "vbc_error_pct = $&vbc_error_pct"
echo "op_vbt = $op_vbt"
echo "vbt_error_pct = $&vbt_error_pct"
echo "op_vlo = $op_vlo"
echo "vlo_error_pct = $&vlo_error_pct"
echo "op_vsh = $op_vsh"
echo "vsh_error_pct = $&vsh_error_pct"
echo "op_vls = $op_vls"
echo "vls_error_pct = $&vls_error_pct"
echo "op_vsl = $op_vsl"
echo "vsl_error_pct = $&vsl_error_pct"
echo "error_pct = $&worst"
rusage all
.endc
.end
