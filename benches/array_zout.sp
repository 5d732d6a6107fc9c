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

* starting guesses for every node of the array and its bias, each in the middle of its range over the
* corners. From zero, or with any stack node left out, Newton steps the stack nodes by hundreds of
* volts, which the PSP models, having no step limit, do not recover from.
.nodeset v(nref)=0.97 v(nr)=0.58 v(vbcref)=1.55 v(vbn)=0.97 v(vbc)=1.55 v(vbt)=2.5 v(vlo)=0.5
.nodeset v(gn0)=2.5 v(gn1)=2.5 v(gn2)=2.5 v(gn3)=2.5 v(gn4)=2.5 v(gn5)=2.5
.nodeset v(gn6)=2.5 v(gn7)=2.5 v(gn8)=2.5 v(gn9)=2.5 v(gn10)=2.5 v(gn11)=2.5
.nodeset v(gt0)=0.5 v(gt1)=0.5 v(gt2)=0.5 v(gt3)=0.5 v(gt4)=0.5 v(gt5)=0.5
.nodeset v(gt6)=0.5 v(gt7)=0.5 v(gt8)=0.5 v(gt9)=0.5 v(gt10)=0.5 v(gt11)=0.5
.nodeset v(xarray.na7)=0.59 v(xarray.nc7)=1.07 v(xarray.nca7)=0.59 v(xarray.ncc7)=1.06 v(xarray.bp7)=1.55 v(xarray.bn7)=1.55
.nodeset v(xarray.na8)=0.59 v(xarray.nc8)=1.07 v(xarray.nca8)=0.59 v(xarray.ncc8)=1.06 v(xarray.bp8)=1.55 v(xarray.bn8)=1.55
.nodeset v(xarray.na9)=0.59 v(xarray.nc9)=1.07 v(xarray.nca9)=0.59 v(xarray.ncc9)=1.06 v(xarray.bp9)=1.55 v(xarray.bn9)=1.55
.nodeset v(xarray.na10)=0.59 v(xarray.nc10)=1.07 v(xarray.nca10)=0.59 v(xarray.ncc10)=1.06 v(xarray.bp10)=1.55 v(xarray.bn10)=1.55
.nodeset v(xarray.na11)=0.59 v(xarray.nc11)=1.07 v(xarray.nca11)=0.59 v(xarray.ncc11)=1.06 v(xarray.bp11)=1.55 v(xarray.bn11)=1.55

* the column halves of the thermometer segments, named in the drawing as in the schematic
.nodeset v(xarray.na0a)=0.59 v(xarray.nc0a)=1.07 v(xarray.nca0a)=0.59 v(xarray.ncc0a)=1.06 v(xarray.bp0a)=1.55 v(xarray.bn0a)=1.55
.nodeset v(xarray.na0b)=0.59 v(xarray.nc0b)=1.07 v(xarray.nca0b)=0.59 v(xarray.ncc0b)=1.06 v(xarray.bp0b)=1.55 v(xarray.bn0b)=1.55
.nodeset v(xarray.na1a)=0.59 v(xarray.nc1a)=1.07 v(xarray.nca1a)=0.59 v(xarray.ncc1a)=1.06 v(xarray.bp1a)=1.55 v(xarray.bn1a)=1.55
.nodeset v(xarray.na1b)=0.59 v(xarray.nc1b)=1.07 v(xarray.nca1b)=0.59 v(xarray.ncc1b)=1.06 v(xarray.bp1b)=1.55 v(xarray.bn1b)=1.55
.nodeset v(xarray.na2a)=0.59 v(xarray.nc2a)=1.07 v(xarray.nca2a)=0.59 v(xarray.ncc2a)=1.06 v(xarray.bp2a)=1.55 v(xarray.bn2a)=1.55
.nodeset v(xarray.na2b)=0.59 v(xarray.nc2b)=1.07 v(xarray.nca2b)=0.59 v(xarray.ncc2b)=1.06 v(xarray.bp2b)=1.55 v(xarray.bn2b)=1.55
.nodeset v(xarray.na3a)=0.59 v(xarray.nc3a)=1.07 v(xarray.nca3a)=0.59 v(xarray.ncc3a)=1.06 v(xarray.bp3a)=1.55 v(xarray.bn3a)=1.55
.nodeset v(xarray.na3b)=0.59 v(xarray.nc3b)=1.07 v(xarray.nca3b)=0.59 v(xarray.ncc3b)=1.06 v(xarray.bp3b)=1.55 v(xarray.bn3b)=1.55
.nodeset v(xarray.na4a)=0.59 v(xarray.nc4a)=1.07 v(xarray.nca4a)=0.59 v(xarray.ncc4a)=1.06 v(xarray.bp4a)=1.55 v(xarray.bn4a)=1.55
.nodeset v(xarray.na4b)=0.59 v(xarray.nc4b)=1.07 v(xarray.nca4b)=0.59 v(xarray.ncc4b)=1.06 v(xarray.bp4b)=1.55 v(xarray.bn4b)=1.55
.nodeset v(xarray.na5a)=0.59 v(xarray.nc5a)=1.07 v(xarray.nca5a)=0.59 v(xarray.ncc5a)=1.06 v(xarray.bp5a)=1.55 v(xarray.bn5a)=1.55
.nodeset v(xarray.na5b)=0.59 v(xarray.nc5b)=1.07 v(xarray.nca5b)=0.59 v(xarray.ncc5b)=1.06 v(xarray.bp5b)=1.55 v(xarray.bn5b)=1.55
.nodeset v(xarray.na6a)=0.59 v(xarray.nc6a)=1.07 v(xarray.nca6a)=0.59 v(xarray.ncc6a)=1.06 v(xarray.bp6a)=1.55 v(xarray.bn6a)=1.55
.nodeset v(xarray.na6b)=0.59 v(xarray.nc6b)=1.07 v(xarray.nca6b)=0.59 v(xarray.ncc6b)=1.06 v(xarray.bp6b)=1.55 v(xarray.bn6b)=1.55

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
