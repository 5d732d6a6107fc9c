driver chain, latch and level shifter into switch gate loads

.param vsh_level=2.1 vls_level=2.1 vsl_level=1.5 period=4n edge=60p

* supplies and switch rails
Vdvdd dvdd 0 {dvdd}
Vsha vsha 0 {vsh_level}
Vlsa vlsa 0 {vls_level}
Vsla vsla 0 {vsl_level}
Vshb vshb 0 {vsh_level}
Vlsb vlsb 0 {vls_level}
Vslb vslb 0 {vsl_level}

* clock rises at 1, 5, 9, 13 ns and data toggles at every falling edge
Vclk clk_src 0 pulse(0 {dvdd} {1n-edge/2} {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk 100
Vdata data_src 0 pulse(0 {dvdd} {period*3/4-edge/2} {edge} {edge} {period-edge} {2*period})
Rdata data_src d 100

* widest segment, 32 units
XLA d clk qa qba dvdd 0 latch
XSA qa qba sa sba vlsa vsha vsla dvdd 0 level_shifter drive=32

* single unit
XLB d clk qb qbb dvdd 0 latch
XSB qb qbb sb sbb vlsb vshb vslb dvdd 0 level_shifter drive=1

* switch gates, like SA and SCA per unit, common node at 1 v
Vcommon common 0 1.0
Vbranch branch 0 2.0
XGA1 branch sa common 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XGA2 branch sa common 0 sg13_hv_nmos w=0.45u l=0.45u ng=1 m=32
XGA3 branch sba common 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XGA4 branch sba common 0 sg13_hv_nmos w=0.45u l=0.45u ng=1 m=32
XGB1 branch sb common 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XGB2 branch sb common 0 sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
XGB3 branch sbb common 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XGB4 branch sbb common 0 sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1

.tran 2p 17n

* clock edges at the latch pin
.meas tran tfall_clk when v(clk)={dvdd/2} rise=3
.meas tran trise_clk when v(clk)={dvdd/2} rise=4

* 32 units, s falling at 9 ns and rising at 13 ns
.meas tran xfall_a when v(sa)=v(sba) td=8.9n
.meas tran xrise_a when v(sa)=v(sba) td=12.9n
.meas tran vxfall_a find v(sa) when v(sa)=v(sba) td=8.9n
.meas tran vxrise_a find v(sa) when v(sa)=v(sba) td=12.9n
.meas tran qfall_a when v(qa)={dvdd/2} td=8.9n
.meas tran qrise_a when v(qa)={dvdd/2} td=12.9n
.meas tran sfall_a when v(sa)={vsl_level+0.03} fall=1 td=8.9n
.meas tran sbrise_a when v(sba)={vsh_level-0.03} rise=1 td=8.9n
.meas tran srise_a when v(sa)={vsh_level-0.03} rise=1 td=12.9n
.meas tran sbfall_a when v(sba)={vsl_level+0.03} fall=1 td=12.9n
.meas tran smin_a min v(sa) from=8.9n to=12.9n
.meas tran smax_a max v(sa) from=12.9n to=17n

* 1 unit
.meas tran xfall_b when v(sb)=v(sbb) td=8.9n
.meas tran xrise_b when v(sb)=v(sbb) td=12.9n
.meas tran vxfall_b find v(sb) when v(sb)=v(sbb) td=8.9n
.meas tran vxrise_b find v(sb) when v(sb)=v(sbb) td=12.9n
.meas tran sfall_b when v(sb)={vsl_level+0.03} fall=1 td=8.9n
.meas tran sbrise_b when v(sbb)={vsh_level-0.03} rise=1 td=8.9n
.meas tran srise_b when v(sb)={vsh_level-0.03} rise=1 td=12.9n
.meas tran sbfall_b when v(sbb)={vsl_level+0.03} fall=1 td=12.9n

* rail charge over each transition
.meas tran qvsh_fall_a integ i(Vsha) from=8.9n to=12.9n
.meas tran qvsh_rise_a integ i(Vsha) from=12.9n to=16.9n
.meas tran qvls_fall_a integ i(Vlsa) from=8.9n to=12.9n
.meas tran qvls_rise_a integ i(Vlsa) from=12.9n to=16.9n
.meas tran qvsl_fall_a integ i(Vsla) from=8.9n to=12.9n
.meas tran qvsl_rise_a integ i(Vsla) from=12.9n to=16.9n
.meas tran qvsh_b integ i(Vshb) from=8.9n to=16.9n
.meas tran qvls_b integ i(Vlsb) from=8.9n to=16.9n
.meas tran qvsl_b integ i(Vslb) from=8.9n to=16.9n

* figures
.meas tran latch_ns param='max(qfall_a-tfall_clk, qrise_a-trise_clk)*1e9'
.meas tran delay_fall_ns param='(xfall_a-tfall_clk)*1e9'
.meas tran delay_rise_ns param='(xrise_a-trise_clk)*1e9'
.meas tran cross_fall_mv param='(vxfall_a-(vsh_level+vsl_level)/2)*1e3'
.meas tran cross_rise_mv param='(vxrise_a-(vsh_level+vsl_level)/2)*1e3'
.meas tran swing_fall_ns param='(max(sfall_a, sbrise_a)-tfall_clk)*1e9'
.meas tran swing_rise_ns param='(max(srise_a, sbfall_a)-trise_clk)*1e9'
.meas tran s_low_mv param='(smin_a-vsl_level)*1e3'
.meas tran s_high_mv param='(smax_a-vsh_level)*1e3'
.meas tran unit_delay_fall_ns param='(xfall_b-tfall_clk)*1e9'
.meas tran unit_delay_rise_ns param='(xrise_b-trise_clk)*1e9'
.meas tran unit_cross_fall_mv param='(vxfall_b-(vsh_level+vsl_level)/2)*1e3'
.meas tran unit_cross_rise_mv param='(vxrise_b-(vsh_level+vsl_level)/2)*1e3'
.meas tran unit_swing_ns param='(max(max(sfall_b, sbrise_b)-tfall_clk, max(srise_b, sbfall_b)-trise_clk))*1e9'
.meas tran vsh_fc_per_unit param='-(qvsh_fall_a+qvsh_rise_a)/2/32*1e15'
.meas tran vls_fc_per_unit param='-(qvls_fall_a+qvls_rise_a)/2/32*1e15'
.meas tran vsl_fc_per_unit param='(qvsl_fall_a+qvsl_rise_a)/2/32*1e15'
.meas tran unit_vsh_fc param='-qvsh_b/2*1e15'
.meas tran unit_vls_fc param='-qvls_b/2*1e15'
.meas tran unit_vsl_fc param='qvsl_b/2*1e15'

.end
