Tolvex converting 64 codes at 250 MS/s

.include $ROOT/cells/tolvex_top.spice
.include $ROOT/benches/stimulus/function.inc

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref avdd iref 100u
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

xdut d0 d1 d2 d3 d4 d5 d6 d7 clk ten tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11
+ iref outp outn tpad avdd dvdd 0 tolvex_top
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.tran 100p 259n

.control
set wr_vecnames
set wr_singlescale
save v(clk) v(outp) v(outn)
run
let clk = v(clk)
let vdiff = v(outn) - v(outp)
wrdata function.dat clk vdiff
.endc
.end
