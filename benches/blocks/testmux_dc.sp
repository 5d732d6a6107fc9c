test mux, one segment switched to test mode and back

.param vbt_level=2.4 vlo_level=0.5 vsh_level=2.1 segment=250.98u

* supplies and rails
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvbt vbt 0 {vbt_level}
Vvlo vlo 0 {vlo_level}
Vvsh vsh 0 {vsh_level}
Vvls vls 0 {vsh_level}

* segment 0 enters test mode at 20 ns and leaves at 60 ns, the rest stay normal
Vtsel tsel_src 0 pwl(0 0 {20n-30p} 0 {20n+30p} {dvdd} {60n-30p} {dvdd} {60n+30p} 0)
Rtsel tsel_src tsel0 100
Vlow low 0 0

XMUX tsel0 low low low low low low low low low low low
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11
+ gt0 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8 gt9 gt10 gt11
+ vbt vlo vsh vls avdd dvdd 0 test_mux

* segment 0 branch n, 32 tn to outn and its tt to the pad
* the segment current drops to zero from 68 to 72 ns, as when the code turns it off
Voutn outn 0 {vdd-0.24}
Vtpad tpad 0 {vdd-0.24}
XTN outn gn0 bn 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTT tpad gt0 bn 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=32
Iseg bn 0 pwl(0 {segment} 68n {segment} 68.1n 0 72n 0 72.1n {segment})
XWBN bn 0 cparasitic c=50f

* other segments loaded alike without current
XTN1 outn gn1 bn1 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTT1 tpad gt1 bn1 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=32

.tran 5p 80n

* levels, normal then test mode
.meas tran gn_a find v(gn0) at=19n
.meas tran gt_a find v(gt0) at=19n
.meas tran gn_b find v(gn0) at=39n
.meas tran gt_b find v(gt0) at=39n
.meas tran gn_c find v(gn0) at=66n
.meas tran gn1_b find v(gn1) at=39n
.meas tran gt1_b find v(gt1) at=39n
.meas tran gn_normal_mv param='(gn_a-vbt_level)*1e3'
.meas tran gt_normal_mv param='(gt_a-vlo_level)*1e3'
.meas tran gn_test_mv param='(gn_b-vlo_level)*1e3'
.meas tran gt_test_mv param='(gt_b-vbt_level)*1e3'
.meas tran gn_back_mv param='(gn_c-vbt_level)*1e3'
.meas tran other_gn_mv param='(gn1_b-vbt_level)*1e3'
.meas tran other_gt_mv param='(gt1_b-vlo_level)*1e3'

* segment current at the pad and at outn
.meas tran ipad_a find i(Vtpad) at=19n
.meas tran ioutn_a find i(Voutn) at=19n
.meas tran ipad_b find i(Vtpad) at=39n
.meas tran ioutn_b find i(Voutn) at=39n
.meas tran pad_normal_ua param='-ipad_a*1e6'
.meas tran outn_normal_ua param='-ioutn_a*1e6'
.meas tran pad_test_ua param='-ipad_b*1e6'
.meas tran outn_test_ua param='-ioutn_b*1e6'

* mode change, tsel at 50 % to the pad current within 1 % of its final value
.meas tran t_tsel_up when v(tsel0)={dvdd/2} rise=1
.meas tran t_pad_on when i(Vtpad)={-0.99*segment} fall=1
.meas tran t_tsel_down when v(tsel0)={dvdd/2} fall=1
.meas tran t_pad_off when i(Vtpad)={-0.01*segment} rise=1 td=60n
.meas tran enter_ns param='(t_pad_on-t_tsel_up)*1e9'
.meas tran leave_ns param='(t_pad_off-t_tsel_down)*1e9'

* gn kick when the segment turns off and on again in normal mode
.meas tran gn_min min v(gn0) from=67n to=80n
.meas tran gn_max max v(gn0) from=67n to=80n
.meas tran gn_kick_down_mv param='(vbt_level-gn_min)*1e3'
.meas tran gn_kick_up_mv param='(gn_max-vbt_level)*1e3'
.meas tran t_settle_off when v(gn0)={vbt_level+0.001} fall=1 td=68.2n
.meas tran t_settle_on when v(gn0)={vbt_level-0.001} rise=1 td=72.2n
.meas tran gn_recover_ns param='max(t_settle_off-68.05n, t_settle_on-72.05n)*1e9'

.end
