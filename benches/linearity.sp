Tolvex DC code sweep, every unit its own instance

.include $ROOT/cells/tolvex_top.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref avdd iref 100u
vclk clk_drive 0 {dvdd}
rclk clk_drive clk 100
vtest test_drive 0 0
rten test_drive ten 100
rtsel0 test_drive tsel0 100
rtsel1 test_drive tsel1 100
rtsel2 test_drive tsel2 100
rtsel3 test_drive tsel3 100
rtsel4 test_drive tsel4 100
rtsel5 test_drive tsel5 100
rtsel6 test_drive tsel6 100
rtsel7 test_drive tsel7 100
rtsel8 test_drive tsel8 100
rtsel9 test_drive tsel9 100
rtsel10 test_drive tsel10 100
rtsel11 test_drive tsel11 100
vtpad tpad_drive 0 {vdd - 0.24}
rtpad tpad_drive tpad 50

* code bits from one swept source
* The code is read 0.001 high so that floor never sits on an integer, where its
* derivative is undefined and the operating point fails.
vcode code 0 0
bd0 d0_drive 0 v = {dvdd} * (floor((v(code) + 0.001)) - 2 * floor((v(code) + 0.001) / 2))
bd1 d1_drive 0 v = {dvdd} * (floor((v(code) + 0.001) / 2) - 2 * floor((v(code) + 0.001) / 4))
bd2 d2_drive 0 v = {dvdd} * (floor((v(code) + 0.001) / 4) - 2 * floor((v(code) + 0.001) / 8))
bd3 d3_drive 0 v = {dvdd} * (floor((v(code) + 0.001) / 8) - 2 * floor((v(code) + 0.001) / 16))
bd4 d4_drive 0 v = {dvdd} * (floor((v(code) + 0.001) / 16) - 2 * floor((v(code) + 0.001) / 32))
bd5 d5_drive 0 v = {dvdd} * (floor((v(code) + 0.001) / 32) - 2 * floor((v(code) + 0.001) / 64))
bd6 d6_drive 0 v = {dvdd} * (floor((v(code) + 0.001) / 64) - 2 * floor((v(code) + 0.001) / 128))
bd7 d7_drive 0 v = {dvdd} * (floor((v(code) + 0.001) / 128) - 2 * floor((v(code) + 0.001) / 256))
rd0 d0_drive d0 100
rd1 d1_drive d1 100
rd2 d2_drive d2 100
rd3 d3_drive d3 100
rd4 d4_drive d4 100
rd5 d5_drive d5 100
rd6 d6_drive d6 100
rd7 d7_drive d7 100

xdut d0 d1 d2 d3 d4 d5 d6 d7 clk ten tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11
+ iref outp outn tpad avdd dvdd 0 tolvex_top_mc
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* Newton never crosses a level-shifter flip in one step, so every code ends in gmin
* stepping; a short direct attempt saves time.
.option itl2=15
.dc vcode 0 255 1

.control
set wr_vecnames
set wr_singlescale
run
let vdiff = v(outn) - v(outp)
let code = v(code)
wrdata linearity.dat code vdiff
.endc
.end
