* the converter without its loads, outputs held at mid-scale, the code from vcode
.include {root}/cells/tolvex_top.spice
.include {root}/benches/normal_mode.inc

vclk clk_drive 0 {dvdd}
rclk clk_drive clk 100

.include {root}/benches/code_bits.inc

* the top without its 200 ohm loads, outputs held at mid-scale
xcore d0 d1 d2 d3 d4 d5 d6 d7 clk ten tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 iref
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gt0 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8 gt9 gt10 gt11
+ vbn vbc vbt vlo avdd dvdd 0 tolvex_core
xarray outp outn tpad s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gt0 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8 gt9 gt10 gt11
+ vbn vbc vbt vlo 0 dac_array
* 1 ohm ports, so the held level moves by 2 mV at most
vp outp 0 dc {vdd - 0.24} portnum 1 z0 1
vn outn 0 dc {vdd - 0.24} portnum 2 z0 1

* every operating point needs gmin stepping, because each analysis restarts from zero, so the
* plain iteration that always fails is skipped. Steps of 5 in gmin, given up after 25 iterations,
* take half the iterations of the default steps of 10 at every code.
.option noopiter gminfactor=5 itl2=25
