Tolvex drawn array output impedance at 50 MHz for every code, loads removed

* bias from a cascoded replica of the unit at its nominal current, as in the array block bench,
* each level through 1 kohm with the bias block's decoupling
.param vbtlevel=2.5 vlolevel=0.5 vsh=2.05 vsl=1.45 vcascode=0.58 vmid={vdd-0.24}
vavdd avdd 0 {vdd}
iref avdd nref 7.843u
xr0 nr nref 0 0 sg13_hv_nmos w=6u l=4.5u ng=5
xr1 nref vbcref nr 0 sg13_hv_nmos w=3u l=1u ng=5
bvbc vbcref 0 v=v(nref)+vcascode
vvbt vbtref 0 {vbtlevel}
vvlo vloref 0 {vlolevel}
rvbn nref vbn 1k
cvbn vbn 0 2.4p
rvbc vbcref vbc 1k
cvbc vbc 0 2.4p
rvbt vbtref vbt 1k
cvbt vbt 0 9.6p
rvlo vloref vlo 1k
cvlo vlo 0 1.35p

* test mux in normal mode: vbt on every gn, vlo on every gt, through its transmission gates
rgn0 vbt gn0 1k
rgn1 vbt gn1 1k
rgn2 vbt gn2 1k
rgn3 vbt gn3 1k
rgn4 vbt gn4 1k
rgn5 vbt gn5 1k
rgn6 vbt gn6 1k
rgn7 vbt gn7 1k
rgn8 vbt gn8 1k
rgn9 vbt gn9 1k
rgn10 vbt gn10 1k
rgn11 vbt gn11 1k
rgt0 vlo gt0 1k
rgt1 vlo gt1 1k
rgt2 vlo gt2 1k
rgt3 vlo gt3 1k
rgt4 vlo gt4 1k
rgt5 vlo gt5 1k
rgt6 vlo gt6 1k
rgt7 vlo gt7 1k
rgt8 vlo gt8 1k
rgt9 vlo gt9 1k
rgt10 vlo gt10 1k
rgt11 vlo gt11 1k

* switch gates at vsh or vsl from the code, through a driver's 500 ohm
* The code is read 0.001 high so that floor never sits on an integer.
vcode code 0 0
bon0 on0 0 v = u(floor((v(code) + 0.001) / 32) - 0 - 0.5)
bon1 on1 0 v = u(floor((v(code) + 0.001) / 32) - 1 - 0.5)
bon2 on2 0 v = u(floor((v(code) + 0.001) / 32) - 2 - 0.5)
bon3 on3 0 v = u(floor((v(code) + 0.001) / 32) - 3 - 0.5)
bon4 on4 0 v = u(floor((v(code) + 0.001) / 32) - 4 - 0.5)
bon5 on5 0 v = u(floor((v(code) + 0.001) / 32) - 5 - 0.5)
bon6 on6 0 v = u(floor((v(code) + 0.001) / 32) - 6 - 0.5)
bon7 on7 0 v = floor((v(code) + 0.001) / 16) - 2 * floor((v(code) + 0.001) / 32)
bon8 on8 0 v = floor((v(code) + 0.001) / 8) - 2 * floor((v(code) + 0.001) / 16)
bon9 on9 0 v = floor((v(code) + 0.001) / 4) - 2 * floor((v(code) + 0.001) / 8)
bon10 on10 0 v = floor((v(code) + 0.001) / 2) - 2 * floor((v(code) + 0.001) / 4)
bon11 on11 0 v = floor((v(code) + 0.001) / 1) - 2 * floor((v(code) + 0.001) / 2)
bs0 s0_drive 0 v = vsl + (vsh - vsl) * v(on0)
bsb0 sb0_drive 0 v = vsh - (vsh - vsl) * v(on0)
rs0 s0_drive s0 500
rsb0 sb0_drive sb0 500
bs1 s1_drive 0 v = vsl + (vsh - vsl) * v(on1)
bsb1 sb1_drive 0 v = vsh - (vsh - vsl) * v(on1)
rs1 s1_drive s1 500
rsb1 sb1_drive sb1 500
bs2 s2_drive 0 v = vsl + (vsh - vsl) * v(on2)
bsb2 sb2_drive 0 v = vsh - (vsh - vsl) * v(on2)
rs2 s2_drive s2 500
rsb2 sb2_drive sb2 500
bs3 s3_drive 0 v = vsl + (vsh - vsl) * v(on3)
bsb3 sb3_drive 0 v = vsh - (vsh - vsl) * v(on3)
rs3 s3_drive s3 500
rsb3 sb3_drive sb3 500
bs4 s4_drive 0 v = vsl + (vsh - vsl) * v(on4)
bsb4 sb4_drive 0 v = vsh - (vsh - vsl) * v(on4)
rs4 s4_drive s4 500
rsb4 sb4_drive sb4 500
bs5 s5_drive 0 v = vsl + (vsh - vsl) * v(on5)
bsb5 sb5_drive 0 v = vsh - (vsh - vsl) * v(on5)
rs5 s5_drive s5 500
rsb5 sb5_drive sb5 500
bs6 s6_drive 0 v = vsl + (vsh - vsl) * v(on6)
bsb6 sb6_drive 0 v = vsh - (vsh - vsl) * v(on6)
rs6 s6_drive s6 500
rsb6 sb6_drive sb6 500
bs7 s7_drive 0 v = vsl + (vsh - vsl) * v(on7)
bsb7 sb7_drive 0 v = vsh - (vsh - vsl) * v(on7)
rs7 s7_drive s7 500
rsb7 sb7_drive sb7 500
bs8 s8_drive 0 v = vsl + (vsh - vsl) * v(on8)
bsb8 sb8_drive 0 v = vsh - (vsh - vsl) * v(on8)
rs8 s8_drive s8 500
rsb8 sb8_drive sb8 500
bs9 s9_drive 0 v = vsl + (vsh - vsl) * v(on9)
bsb9 sb9_drive 0 v = vsh - (vsh - vsl) * v(on9)
rs9 s9_drive s9 500
rsb9 sb9_drive sb9 500
bs10 s10_drive 0 v = vsl + (vsh - vsl) * v(on10)
bsb10 sb10_drive 0 v = vsh - (vsh - vsl) * v(on10)
rs10 s10_drive s10 500
rsb10 sb10_drive sb10 500
bs11 s11_drive 0 v = vsl + (vsh - vsl) * v(on11)
bsb11 sb11_drive 0 v = vsh - (vsh - vsl) * v(on11)
rs11 s11_drive s11 500
rsb11 sb11_drive sb11 500

* the drawn array alone, without its 200 ohm loads, outputs held at mid-scale through 1 ohm ports
xarray outp outn tpad s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gt0 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8 gt9 gt10 gt11
+ vbn vbc vbt vlo 0 dac_array
vp outp 0 dc {vmid} portnum 1 z0 1
vn outn 0 dc {vmid} portnum 2 z0 1
vtpad tpad_drive 0 {vmid}
rtpad tpad_drive tpad 50

* starting guesses for the segment nodes, which with no plain iteration halve each code's iterations
.nodeset v(vbn)=0.95 v(vbc)=1.53
.nodeset v(xarray.na0)=0.58 v(xarray.nc0)=1.07 v(xarray.nca0)=0.58 v(xarray.ncc0)=1.07 v(xarray.bp0)=1.55 v(xarray.bn0)=1.5
.nodeset v(xarray.na1)=0.58 v(xarray.nc1)=1.07 v(xarray.nca1)=0.58 v(xarray.ncc1)=1.07 v(xarray.bp1)=1.55 v(xarray.bn1)=1.5
.nodeset v(xarray.na2)=0.58 v(xarray.nc2)=1.07 v(xarray.nca2)=0.58 v(xarray.ncc2)=1.07 v(xarray.bp2)=1.55 v(xarray.bn2)=1.5
.nodeset v(xarray.na3)=0.58 v(xarray.nc3)=1.07 v(xarray.nca3)=0.58 v(xarray.ncc3)=1.07 v(xarray.bp3)=1.55 v(xarray.bn3)=1.5
.nodeset v(xarray.na4)=0.58 v(xarray.nc4)=1.07 v(xarray.nca4)=0.58 v(xarray.ncc4)=1.07 v(xarray.bp4)=1.55 v(xarray.bn4)=1.5
.nodeset v(xarray.na5)=0.58 v(xarray.nc5)=1.07 v(xarray.nca5)=0.58 v(xarray.ncc5)=1.07 v(xarray.bp5)=1.55 v(xarray.bn5)=1.5
.nodeset v(xarray.na6)=0.58 v(xarray.nc6)=1.07 v(xarray.nca6)=0.58 v(xarray.ncc6)=1.07 v(xarray.bp6)=1.55 v(xarray.bn6)=1.5
.nodeset v(xarray.na7)=0.58 v(xarray.nc7)=1.07 v(xarray.nca7)=0.58 v(xarray.ncc7)=1.07 v(xarray.bp7)=1.55 v(xarray.bn7)=1.5
.nodeset v(xarray.na8)=0.58 v(xarray.nc8)=1.07 v(xarray.nca8)=0.58 v(xarray.ncc8)=1.07 v(xarray.bp8)=1.55 v(xarray.bn8)=1.5
.nodeset v(xarray.na9)=0.58 v(xarray.nc9)=1.07 v(xarray.nca9)=0.58 v(xarray.ncc9)=1.07 v(xarray.bp9)=1.55 v(xarray.bn9)=1.5
.nodeset v(xarray.na10)=0.58 v(xarray.nc10)=1.07 v(xarray.nca10)=0.58 v(xarray.ncc10)=1.07 v(xarray.bp10)=1.55 v(xarray.bn10)=1.5
.nodeset v(xarray.na11)=0.58 v(xarray.nc11)=1.07 v(xarray.nca11)=0.58 v(xarray.ncc11)=1.07 v(xarray.bp11)=1.55 v(xarray.bn11)=1.5
.option noopiter

.control
shell rm -f zout.txt
set code = 0
while $code < 256
  alter vcode dc = $code
  sp lin 1 50meg 50meg
  * port admittances with the other output held, from the two-port s-parameters
  let den = (1 + s_1_1) * (1 + s_2_2) - s_1_2 * s_2_1
  let zp = mag(den / ((1 - s_1_1) * (1 + s_2_2) + s_1_2 * s_2_1))
  let zn = mag(den / ((1 + s_1_1) * (1 - s_2_2) + s_1_2 * s_2_1))
  echo "$code $&zp $&zn" >> zout.txt
  destroy all
  let next = $code + 1
  set code = "$&next"
end
rusage all
.endc
.end
