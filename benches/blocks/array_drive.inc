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
cvbt vbt 0 39p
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
