Tolvex full-scale step, 0 to 255 and back

.include $ROOT/cells/tolvex_top.spice
.include $ROOT/benches/normal_mode.inc
.include $ROOT/benches/stimulus/step.inc

xdut d0 d1 d2 d3 d4 d5 d6 d7 clk ten tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11
+ iref outp outn tpad avdd dvdd 0 tolvex_top
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* chgtol 3e-14 C rather than ngspice's 1e-14 C lets the small devices' charges take longer
* steps at the clock edges, as in the function bench. It takes 11 to 15 % fewer iterations
* and moves the settling time by 0.0006 ns at slow_hot.
.option chgtol=3e-14

.control
set wr_vecnames
set wr_singlescale
* wrdata prints 8 digits by default, too few to keep picosecond time steps apart
set numdgt=15

* the settled outputs at each final code, then back to code 0 for the transient
op
let final_low = v(outn) - v(outp)
print final_low
let level = v(dvdd)
alter vd0 dc = $&level
alter vd1 dc = $&level
alter vd2 dc = $&level
alter vd3 dc = $&level
alter vd4 dc = $&level
alter vd5 dc = $&level
alter vd6 dc = $&level
alter vd7 dc = $&level
op
let final_high = v(outn) - v(outp)
print final_high
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = 0
alter vd6 dc = 0
alter vd7 dc = 0

save v(clk) v(outp) v(outn) v(xdut.s0) v(xdut.sb0) v(xdut.xcore.vsh)
tran 20p 44n
let clk = v(clk)
let vdiff = v(outn) - v(outp)
let s0 = v(xdut.s0)
let sb0 = v(xdut.sb0)
let vsh = v(xdut.xcore.vsh)
wrdata step.dat clk vdiff s0 sb0 vsh
.endc
.end
