Tolvex drawn array output impedance at 50 MHz for every code, loads removed

.include $ROOT/benches/blocks/array_drive.inc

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
