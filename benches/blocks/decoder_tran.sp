Tolvex decoder timing against the latch clock, and test-mode gating

.param period=4n edge=60p

* supplies, decoder apart from its load
vdvdd dvdd 0 {dvdd}
vdvddl dvddl 0 {dvdd}

* clk, and every data bit toggling at its falling edge
vclk clk_drive 0 pulse(0 {dvdd} 1n {edge} {edge} {period/2-edge} {period})
vdata data_drive 0 pulse(0 {dvdd} {1n+period/2} {edge} {edge} {period-edge} {2*period})
vten ten_drive 0 pwl(0 0 10n 0 {10n+edge} {dvdd})
rclk clk_drive clk 100
rten ten_drive ten 100
rd0 data_drive d0 100
rd1 data_drive d1 100
rd2 data_drive d2 100
rd3 data_drive d3 100
rd4 data_drive d4 100
rd5 data_drive d5 100
rd6 data_drive d6 100
rd7 data_drive d7 100

xdut d0 d1 d2 d3 d4 d5 d6 d7 clk ten x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 lclk dvdd 0 decoder

* twelve latches as the load
xlatch0 x0 lclk q0 qb0 dvddl 0 latch
xlatch1 x1 lclk q1 qb1 dvddl 0 latch
xlatch2 x2 lclk q2 qb2 dvddl 0 latch
xlatch3 x3 lclk q3 qb3 dvddl 0 latch
xlatch4 x4 lclk q4 qb4 dvddl 0 latch
xlatch5 x5 lclk q5 qb5 dvddl 0 latch
xlatch6 x6 lclk q6 qb6 dvddl 0 latch
xlatch7 x7 lclk q7 qb7 dvddl 0 latch
xlatch8 x8 lclk q8 qb8 dvddl 0 latch
xlatch9 x9 lclk q9 qb9 dvddl 0 latch
xlatch10 x10 lclk q10 qb10 dvddl 0 latch
xlatch11 x11 lclk q11 qb11 dvddl 0 latch

.tran 5p 18n

* latch clock edges around the launches at 3 ns and 7 ns
.meas tran lclk_fall1 when v(lclk)={dvdd/2} fall=1 from=2.5n
.meas tran lclk_rise1 when v(lclk)={dvdd/2} rise=1 from=4.5n
.meas tran lclk_fall2 when v(lclk)={dvdd/2} fall=1 from=6.5n
.meas tran lclk_rise2 when v(lclk)={dvdd/2} rise=1 from=8.5n

* every x, rising for code 255 and falling for code 0
.meas tran xr0 when v(x0)={dvdd/2} rise=1 from=2.5n
.meas tran xr1 when v(x1)={dvdd/2} rise=1 from=2.5n
.meas tran xr2 when v(x2)={dvdd/2} rise=1 from=2.5n
.meas tran xr3 when v(x3)={dvdd/2} rise=1 from=2.5n
.meas tran xr4 when v(x4)={dvdd/2} rise=1 from=2.5n
.meas tran xr5 when v(x5)={dvdd/2} rise=1 from=2.5n
.meas tran xr6 when v(x6)={dvdd/2} rise=1 from=2.5n
.meas tran xr7 when v(x7)={dvdd/2} rise=1 from=2.5n
.meas tran xr8 when v(x8)={dvdd/2} rise=1 from=2.5n
.meas tran xr9 when v(x9)={dvdd/2} rise=1 from=2.5n
.meas tran xr10 when v(x10)={dvdd/2} rise=1 from=2.5n
.meas tran xr11 when v(x11)={dvdd/2} rise=1 from=2.5n
.meas tran xf0 when v(x0)={dvdd/2} fall=1 from=6.5n
.meas tran xf1 when v(x1)={dvdd/2} fall=1 from=6.5n
.meas tran xf2 when v(x2)={dvdd/2} fall=1 from=6.5n
.meas tran xf3 when v(x3)={dvdd/2} fall=1 from=6.5n
.meas tran xf4 when v(x4)={dvdd/2} fall=1 from=6.5n
.meas tran xf5 when v(x5)={dvdd/2} fall=1 from=6.5n
.meas tran xf6 when v(x6)={dvdd/2} fall=1 from=6.5n
.meas tran xf7 when v(x7)={dvdd/2} fall=1 from=6.5n
.meas tran xf8 when v(x8)={dvdd/2} fall=1 from=6.5n
.meas tran xf9 when v(x9)={dvdd/2} fall=1 from=6.5n
.meas tran xf10 when v(x10)={dvdd/2} fall=1 from=6.5n
.meas tran xf11 when v(x11)={dvdd/2} fall=1 from=6.5n
.meas tran xr_first param='min(min(min(min(min(min(min(min(min(min(min(xr0,xr1),xr2),xr3),xr4),xr5),xr6),xr7),xr8),xr9),xr10),xr11)'
.meas tran xr_last param='max(max(max(max(max(max(max(max(max(max(max(xr0,xr1),xr2),xr3),xr4),xr5),xr6),xr7),xr8),xr9),xr10),xr11)'
.meas tran xf_first param='min(min(min(min(min(min(min(min(min(min(min(xf0,xf1),xf2),xf3),xf4),xf5),xf6),xf7),xf8),xf9),xf10),xf11)'
.meas tran xf_last param='max(max(max(max(max(max(max(max(max(max(max(xf0,xf1),xf2),xf3),xf4),xf5),xf6),xf7),xf8),xf9),xf10),xf11)'

* margins in ns
.meas tran hold_ns param='min(xr_first-lclk_fall1,xf_first-lclk_fall2)*1e9'
.meas tran setup_ns param='min(lclk_rise1-xr_last,lclk_rise2-xf_last)*1e9'
.meas tran skew_ns param='max(xr_last-xr_first,xf_last-xf_first)*1e9'
.meas tran clock_delay_ns param='(lclk_fall1-3n-edge/2)*1e9'

* decoder supply current over two cycles of toggling data
.meas tran idvdd avg i(vdvdd) from=1n to=9n
.meas tran dvdd_ua param='-idvdd*1e6'

* test mode from 11 ns, with clk and data still toggling
.meas tran lclk_ten_min min v(lclk) from=11n to=18n
.meas tran xt0 max v(x0) from=11n to=18n
.meas tran xt1 max v(x1) from=11n to=18n
.meas tran xt2 max v(x2) from=11n to=18n
.meas tran xt3 max v(x3) from=11n to=18n
.meas tran xt4 max v(x4) from=11n to=18n
.meas tran xt5 max v(x5) from=11n to=18n
.meas tran xt6 max v(x6) from=11n to=18n
.meas tran xt7 max v(x7) from=11n to=18n
.meas tran xt8 max v(x8) from=11n to=18n
.meas tran xt9 max v(x9) from=11n to=18n
.meas tran xt10 max v(x10) from=11n to=18n
.meas tran xt11 max v(x11) from=11n to=18n
.meas tran x_ten_max param='max(max(max(max(max(max(max(max(max(max(max(xt0,xt1),xt2),xt3),xt4),xt5),xt6),xt7),xt8),xt9),xt10),xt11)'
.meas tran ten_x_low param='x_ten_max < 0.1*dvdd'
.meas tran ten_lclk_high param='lclk_ten_min > 0.9*dvdd'

.end
