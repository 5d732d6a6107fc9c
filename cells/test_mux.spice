.subckt test_mux_slice tsel gn gt vbt vlo dvdd vss

* inverted select at dvdd
XMIN tseln tsel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum drive
XMIP tseln tsel dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* static shifter to 0..vbt
* The loads sit on vbt, so that each off pass pmos below has its gate on its own source. On vls,
* 0.36 to 0.40 V below vbt, they left it conducting from vbt into vlo.
XMNA h tseln vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1 $ 0.27 v overdrive at ss, must beat the pmos loads
XMNB hn tsel vss vss sg13_hv_nmos w=6u l=0.45u ng=1 m=1
XMPA h hn vbt vbt sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 $ 0.43 of the pull-down's current at mid-swing at slow_cold levels
XMPB hn h vbt vbt sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1

* gn, vbt in normal mode
* resistance and time constant from the bias_op bench at the locked corners, merged extraction
XMGP gn h vbt vbt sg13_hv_pmos w=8u l=0.45u ng=2 m=1 $ 0.64 to 1.12 kohm into gn's 0.29 pF, 0.18 to 0.32 ns
XMGN gn h vlo vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 $ holds gn on vlo in test mode

* gt, vbt in test mode
XMTP gt hn vbt vbt sg13_hv_pmos w=8u l=0.45u ng=2 m=1 $ as xmgp into 0.14 pF, since tt is half of tn, 0.09 to 0.16 ns
XMTN gt hn vlo vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* wire loads
XWH h vss cparasitic c=2f
XWHN hn vss cparasitic c=2f
XWGN gn vss cparasitic c=20f
XWGT gt vss cparasitic c=20f

.ends

.subckt test_mux tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11
+ gt0 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8 gt9 gt10 gt11
+ vbt vlo dvdd vss

* Every mode change pulls a gn or gt line from vbt down onto vlo. While vlo recovers, the
* gate-drain overlap of the off test cascodes and dummies carries its slope into tpad.
* The figures come from the testmux_dc bench at tt, merged extraction, with and without XCVLO,
* in its order: b0 selected first, from settled rails.
XCVLO vlo vss cap_cmim w=72u l=72u $ 7.8 pF, b0's pad current ends a slot 0.13 % from settled, 1.4 % without

XS0 tsel0 gn0 gt0 vbt vlo dvdd vss test_mux_slice
XS1 tsel1 gn1 gt1 vbt vlo dvdd vss test_mux_slice
XS2 tsel2 gn2 gt2 vbt vlo dvdd vss test_mux_slice
XS3 tsel3 gn3 gt3 vbt vlo dvdd vss test_mux_slice
XS4 tsel4 gn4 gt4 vbt vlo dvdd vss test_mux_slice
XS5 tsel5 gn5 gt5 vbt vlo dvdd vss test_mux_slice
XS6 tsel6 gn6 gt6 vbt vlo dvdd vss test_mux_slice
XS7 tsel7 gn7 gt7 vbt vlo dvdd vss test_mux_slice
XS8 tsel8 gn8 gt8 vbt vlo dvdd vss test_mux_slice
XS9 tsel9 gn9 gt9 vbt vlo dvdd vss test_mux_slice
XS10 tsel10 gn10 gt10 vbt vlo dvdd vss test_mux_slice
XS11 tsel11 gn11 gt11 vbt vlo dvdd vss test_mux_slice
.ends
