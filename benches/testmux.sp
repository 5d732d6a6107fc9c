Tolvex test mode, a slot for each segment after an all-off slot

.include $ROOT/cells/tolvex_top.spice
.include $ROOT/benches/stimulus/testmux.inc

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref avdd iref 100u
vtpad tpad_drive 0 {vdd - 0.24}
rtpad tpad_drive tpad 50

xdut d0 d1 d2 d3 d4 d5 d6 d7 clk ten tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11
+ iref outp outn tpad avdd dvdd 0 tolvex_top
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* settled slots are read to 1e-6 of the current, so b0's 1 % (78 nA of 2.0 mA) is resolved
.option reltol=1e-6
.tran 100p 500n

.control
set wr_vecnames
set wr_singlescale
* wrdata prints 8 digits by default, too few to keep picosecond time steps apart
set numdgt=15
* normal-mode reference: each segment's tn drain current, read in the all-off slot
save i(vtpad) @n.xdut.xarray.xu0.xtn.nsg13_hv_nmos[ids] @n.xdut.xarray.xu1.xtn.nsg13_hv_nmos[ids] @n.xdut.xarray.xu2.xtn.nsg13_hv_nmos[ids] @n.xdut.xarray.xu3.xtn.nsg13_hv_nmos[ids] @n.xdut.xarray.xu4.xtn.nsg13_hv_nmos[ids] @n.xdut.xarray.xu5.xtn.nsg13_hv_nmos[ids] @n.xdut.xarray.xu6.xtn.nsg13_hv_nmos[ids] @n.xdut.xarray.xu7.xtn.nsg13_hv_nmos[ids] @n.xdut.xarray.xu8.xtn.nsg13_hv_nmos[ids] @n.xdut.xarray.xu9.xtn.nsg13_hv_nmos[ids] @n.xdut.xarray.xu10.xtn.nsg13_hv_nmos[ids] @n.xdut.xarray.xu11.xtn.nsg13_hv_nmos[ids]
run
let ipad = -i(vtpad)
let itn0 = @n.xdut.xarray.xu0.xtn.nsg13_hv_nmos[ids]
let itn1 = @n.xdut.xarray.xu1.xtn.nsg13_hv_nmos[ids]
let itn2 = @n.xdut.xarray.xu2.xtn.nsg13_hv_nmos[ids]
let itn3 = @n.xdut.xarray.xu3.xtn.nsg13_hv_nmos[ids]
let itn4 = @n.xdut.xarray.xu4.xtn.nsg13_hv_nmos[ids]
let itn5 = @n.xdut.xarray.xu5.xtn.nsg13_hv_nmos[ids]
let itn6 = @n.xdut.xarray.xu6.xtn.nsg13_hv_nmos[ids]
let itn7 = @n.xdut.xarray.xu7.xtn.nsg13_hv_nmos[ids]
let itn8 = @n.xdut.xarray.xu8.xtn.nsg13_hv_nmos[ids]
let itn9 = @n.xdut.xarray.xu9.xtn.nsg13_hv_nmos[ids]
let itn10 = @n.xdut.xarray.xu10.xtn.nsg13_hv_nmos[ids]
let itn11 = @n.xdut.xarray.xu11.xtn.nsg13_hv_nmos[ids]
wrdata testmux.dat ipad itn0 itn1 itn2 itn3 itn4 itn5 itn6 itn7 itn8 itn9 itn10 itn11
.endc
.end
