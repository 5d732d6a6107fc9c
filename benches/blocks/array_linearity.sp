Tolvex unit array alone, DC code sweep with every unit its own instance

.include $ROOT/benches/blocks/array_drive.inc

* the array with its 200 ohm loads, the front end replaced by the bench's gate drive
xarray outp outn tpad s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gt0 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8 gt9 gt10 gt11
+ vbn vbc vbt vlo 0 dac_array_mc
rloadp avdd outp 200
rloadn avdd outn 200
vtpad tpad_drive 0 {vmid}
rtpad tpad_drive tpad 50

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
