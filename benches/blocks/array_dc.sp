array dc currents, headroom and output impedance

* bias from a cascoded replica of the unit at its nominal current
.param vbt=2.5 vlo=0.5 vsh=2.05 vsl=1.45 vcascode=0.58 vmid={vdd-0.24}
Vavdd avdd 0 {vdd}
Iref avdd vbn 7.843u
XR0 nr vbn 0 0 sg13_hv_nmos w=6u l=4.5u ng=5 m=1
XR1 vbn vbc nr 0 sg13_hv_nmos w=3u l=1u ng=5 m=1
Bvbc vbc 0 v=v(vbn)+vcascode
Vvbt vbt 0 {vbt}
Vvlo vlo 0 {vlo}
Vvsh vsh 0 {vsh}
Vvsl vsl 0 {vsl}

* outputs and pad held at mid-scale
Vop outp 0 dc {vmid} ac 1
Von outn 0 dc {vmid}
Vtp tpad 0 {vmid}

* switch, cascode and test gates, one source each
Vs0 s0 0 {vsl}
Vs1 s1 0 {vsl}
Vs2 s2 0 {vsl}
Vs3 s3 0 {vsl}
Vs4 s4 0 {vsl}
Vs5 s5 0 {vsl}
Vs6 s6 0 {vsl}
Vs7 s7 0 {vsl}
Vs8 s8 0 {vsl}
Vs9 s9 0 {vsl}
Vs10 s10 0 {vsl}
Vs11 s11 0 {vsl}
Vsb0 sb0 0 {vsh}
Vsb1 sb1 0 {vsh}
Vsb2 sb2 0 {vsh}
Vsb3 sb3 0 {vsh}
Vsb4 sb4 0 {vsh}
Vsb5 sb5 0 {vsh}
Vsb6 sb6 0 {vsh}
Vsb7 sb7 0 {vsh}
Vsb8 sb8 0 {vsh}
Vsb9 sb9 0 {vsh}
Vsb10 sb10 0 {vsh}
Vsb11 sb11 0 {vsh}
Vgn0 gn0 0 {vbt}
Vgn1 gn1 0 {vbt}
Vgn2 gn2 0 {vbt}
Vgn3 gn3 0 {vbt}
Vgn4 gn4 0 {vbt}
Vgn5 gn5 0 {vbt}
Vgn6 gn6 0 {vbt}
Vgn7 gn7 0 {vbt}
Vgn8 gn8 0 {vbt}
Vgn9 gn9 0 {vbt}
Vgn10 gn10 0 {vbt}
Vgn11 gn11 0 {vbt}
Vgt0 gt0 0 {vlo}
Vgt1 gt1 0 {vlo}
Vgt2 gt2 0 {vlo}
Vgt3 gt3 0 {vlo}
Vgt4 gt4 0 {vlo}
Vgt5 gt5 0 {vlo}
Vgt6 gt6 0 {vlo}
Vgt7 gt7 0 {vlo}
Vgt8 gt8 0 {vlo}
Vgt9 gt9 0 {vlo}
Vgt10 gt10 0 {vlo}
Vgt11 gt11 0 {vlo}

Xdut outp outn tpad s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gt0 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8 gt9 gt10 gt11
+ vbn vbc vbt vlo 0 dac_array

* gate charge of one t segment, s0 rising and sb0 falling
Vgs gs 0 pwl(0 {vsl} 1n {vsl} 1.1n {vsh})
Vgsb gsb 0 pwl(0 {vsh} 1n {vsh} 1.1n {vsl})
Vgop gop 0 {vmid}
Vgon gon 0 {vmid}
Xgate gop gon tpad gs vsl vsl vsl vsl vsl vsl vsl vsl vsl vsl vsl gsb vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh
+ vbt vbt vbt vbt vbt vbt vbt vbt vbt vbt vbt vbt vlo vlo vlo vlo vlo vlo vlo vlo vlo vlo vlo vlo
+ vbn vbc vbt vlo 0 dac_array

.control
set segments = ( t0_ua t1_ua t2_ua t3_ua t4_ua t5_ua t6_ua b4_ua b3_ua b2_ua b1_ua b0_ua )
set weights = ( 32 32 32 32 32 32 32 16 8 4 2 1 )
set unit_main = 7.843e-6
set unit_comp = 1.5686e-6
let level = @vvbt[dc]
set vbt_level = "$&level"
let level = @vvlo[dc]
set vlo_level = "$&level"
let level = @vvsh[dc]
set vsh_level = "$&level"
let level = @vvsl[dc]
set vsl_level = "$&level"
let level = @vop[dc]
set vmid_level = "$&level"
let level = @vavdd[dc] - 0.45
set vlow_level = "$&level"
set main_error = 0
set comp_error = 0

* code 0, totals and each main current through its test cascode
op
echo "vbn = $&v(vbn)"
echo "vbc = $&v(vbc)"
let total_ma = -1e3 * i(von)
echo "main_code0_ma = $&total_ma"
set main_total = "$&total_ma"
let total_ma = -1e3 * i(vop)
echo "comp_code0_ma = $&total_ma"
set comp_total = "$&total_ma"
set k = 0
foreach seg $segments
  let next = $k + 1
  set index = "$&next"
  alter vgn$k dc = $vlo_level
  alter vgt$k dc = $vbt_level
  op
  let current_ua = -1e6 * i(vtp)
  let error = 100 * (-i(vtp) / ($weights[$index] * $unit_main) - 1)
  echo "main_$seg = $&current_ua"
  set main_b0 = "$&current_ua"
  if abs(error) > abs($main_error)
    set main_error = "$&error"
  end
  alter vgn$k dc = $vbt_level
  alter vgt$k dc = $vlo_level
  set k = $index
end

* code 255, totals and each complementary current
set k = 0
foreach seg $segments
  alter vs$k dc = $vsh_level
  alter vsb$k dc = $vsl_level
  let next = $k + 1
  set k = "$&next"
end
op
let total_ma = -1e3 * i(vop)
set main_mid = "$&total_ma"
echo "main_code255_ma = $&total_ma"
let total_ma = -1e3 * i(von)
echo "comp_code255_ma = $&total_ma"
set k = 0
foreach seg $segments
  let next = $k + 1
  set index = "$&next"
  alter vgn$k dc = $vlo_level
  alter vgt$k dc = $vbt_level
  op
  let current_ua = -1e6 * i(vtp)
  let error = 100 * (-i(vtp) / ($weights[$index] * $unit_comp) - 1)
  echo "comp_$seg = $&current_ua"
  set comp_b0 = "$&current_ua"
  if abs(error) > abs($comp_error)
    set comp_error = "$&error"
  end
  alter vgn$k dc = $vbt_level
  alter vgt$k dc = $vlo_level
  set k = $index
end
echo "main_error_max_pct = $main_error"
echo "comp_error_max_pct = $comp_error"

* spread of b0, a single unit left in the last pass, against the array mean
let deviation = 100 * ($main_b0 / ($main_total * 1e3 / 255) - 1)
echo "b0_main_deviation_pct = $&deviation"
let deviation = 100 * (($main_b0 - $comp_b0) / (($main_total - $comp_total) * 1e3 / 255) - 1)
echo "b0_weight_deviation_pct = $&deviation"

* headroom at code 255 with both outputs at vdd - 0.45 V, the lowest output at slow_hot
alter vop dc = $vlow_level
alter von dc = $vlow_level
op
let total_ma = -1e3 * i(vop)
let droop_ppm = 1e6 * (1 - total_ma / $main_mid)
echo "main_code255_low_ma = $&total_ma"
echo "main_droop_low_ppm = $&droop_ppm"
let vds_m0 = v(xdut.na0)
let vds_m1 = v(xdut.nc0) - v(xdut.na0)
let vds_sa = v(xdut.bp0) - v(xdut.nc0)
let vds_tp = v(outp) - v(xdut.bp0)
echo "v_common = $&v(xdut.nc0)"
echo "v_branch_main = $&v(xdut.bp0)"
echo "v_branch_comp = $&v(xdut.bn0)"
echo "vds_m0 = $&vds_m0"
echo "vds_m1 = $&vds_m1"
echo "vds_sa = $&vds_sa"
echo "vds_tp = $&vds_tp"
let margin_m0 = @n.xdut.xu0.xm0.nsg13_hv_nmos[vsat]
let margin_m1 = @n.xdut.xu0.xm1.nsg13_hv_nmos[vsat]
let margin_sa = @n.xdut.xu0.xsa.nsg13_hv_nmos[vsat]
let margin_tp = @n.xdut.xu0.xtp.nsg13_hv_nmos[vsat]
let margin_mc0 = @n.xdut.xu0.xmc0.nsg13_hv_nmos[vsat]
let margin_mc1 = @n.xdut.xu0.xmc1.nsg13_hv_nmos[vsat]
let margin_sca = @n.xdut.xu0.xsca.nsg13_hv_nmos[vsat]
let margin_tn = @n.xdut.xu0.xtn.nsg13_hv_nmos[vsat]
let margin_min = min(min(min(margin_m0, margin_m1), min(margin_sa, margin_tp)), min(min(margin_mc0, margin_mc1), min(margin_sca, margin_tn)))
echo "sat_margin_m0 = $&margin_m0"
echo "sat_margin_m1 = $&margin_m1"
echo "sat_margin_sa = $&margin_sa"
echo "sat_margin_tp = $&margin_tp"
echo "sat_margin_mc0 = $&margin_mc0"
echo "sat_margin_mc1 = $&margin_mc1"
echo "sat_margin_sca = $&margin_sca"
echo "sat_margin_tn = $&margin_tn"
echo "sat_margin_min = $&margin_min"
alter vop dc = $vmid_level
alter von dc = $vmid_level

* output impedance at 50 MHz, code 255 then code 0
ac lin 1 50meg 50meg
let z_kohm = 1e-3 / mag(i(vop))
set zout255 = "$&z_kohm"
set k = 0
foreach seg $segments
  alter vs$k dc = $vsl_level
  alter vsb$k dc = $vsh_level
  let next = $k + 1
  set k = "$&next"
end
ac lin 1 50meg 50meg
let z_kohm = 1e-3 / mag(i(vop))
let variation = 100 * abs($zout255 - z_kohm) / min($zout255, z_kohm)
echo "zoutp_code255_kohm = $zout255"
echo "zoutp_code0_kohm = $&z_kohm"
echo "zoutp_variation_pct = $&variation"

* switch gate charge per unit for a 0.6 V swing
tran 5p 2.5n
let q_s = -integ(i(vgs))
let q_sb = -integ(i(vgsb))
meas tran q_s_total find q_s at=2.4n
meas tran q_sb_total find q_sb at=2.4n
let charge_s_fc = 1e15 * q_s_total / 32
let charge_sb_fc = 1e15 * q_sb_total / 32
let cap_s_ff = charge_s_fc / 0.6
echo "gate_charge_s_fc = $&charge_s_fc"
echo "gate_charge_sb_fc = $&charge_sb_fc"
echo "gate_cap_s_ff = $&cap_s_ff"
.endc
.end
