Tolvex DC code sweep, every unit its own instance

.include $ROOT/cells/tolvex_top.spice
.include $ROOT/benches/normal_mode.inc

vclk clk_drive 0 {dvdd}
rclk clk_drive clk 100

.include $ROOT/benches/code_bits.inc

xdut d0 d1 d2 d3 d4 d5 d6 d7 clk ten tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11
+ iref outp outn tpad avdd dvdd 0 tolvex_top_mc
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* Newton often fails to cross a level-shifter flip in one step and falls back on gmin
* stepping, so a short direct attempt saves time.
.option itl2=15
.dc vcode 0 255 1

.control
set wr_vecnames
set wr_singlescale
run
let vdiff = v(outn) - v(outp)
let code = v(code)
wrdata linearity.dat code vdiff
rusage all
.endc
.end
