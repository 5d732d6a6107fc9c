Tolvex DC code sweep, every unit its own instance

.include $ROOT/cells/tolvex_top.spice
.include $ROOT/benches/normal_mode.inc

vclk clk_drive 0 {dvdd}
rclk clk_drive clk 100

* code bits in Gray order, one 50 ns plateau a code after a 100 ns lead-in at code 0
* The sweep is a transient from the previous code, because a level-shifter flip is a fold that Newton
* cannot cross in a DC sweep. Each changing bit ramps in 0.5 ns, and repeated points from 1 ns after
* the edge are breakpoints that start the steps small again where the flip reaches the switches.
.include $ROOT/benches/stimulus/linearity.inc

xdut d0 d1 d2 d3 d4 d5 d6 d7 clk ten tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11
+ iref outp outn tpad avdd dvdd 0 tolvex_top_mc
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* steps follow the edges and Newton convergence, not truncation error
* After each edge the steps grow twofold up to half a plateau, and each code is read at its plateau's end.
* The plateau is set in the stimulus file, with the edges.
.option trtol=1e6
.tran {plateau} {257 * plateau} 0 {plateau / 2}

.control
save outp outn d0 d1 d2 d3 d4 d5 d6 d7 dvdd
run

* plateau ends, from the end of the first code's plateau on
let vdiff = v(outn) - v(outp)
let bits = v(d0) + 2 * v(d1) + 4 * v(d2) + 8 * v(d3) + 16 * v(d4) + 32 * v(d5) + 64 * v(d6) + 128 * v(d7)
let code_read = bits / v(dvdd)
linearize vdiff code_read
set sweep = $curplot
setplot new
let code = {$sweep}.code_read[2, 257]
let vdiff = {$sweep}.vdiff[2, 257]
setscale code

set wr_vecnames
set wr_singlescale
set numdgt=15
wrdata linearity.dat vdiff
rusage all
.endc
.end
