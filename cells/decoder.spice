.subckt decoder d0 d1 d2 d3 d4 d5 d6 d7 clk ten x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 lclk dvdd vss

* ten pull-down
XMPD ten dvdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1 $ about 1 uA, any driver overrides it

* latch clock, clk or ten
XCLK1 lclkb clk ten dvdd vss sg13g2_nor2_2
XCLK2 lclk lclkb dvdd vss sg13g2_inv_8 $ twelve latch clocks and the strap, about 80 fF
XWCLK lclk vss cparasitic c=30f

* thermometer terms, active low
XT0 f0 d7 d6 d5 dvdd vss sg13g2_nor3_2 $ double strength against the three-high pmos stack
XT1 f1 d7 d6 dvdd vss sg13g2_nor2_2
XT2 f2 d6 d5 d7 dvdd vss sg13g2_a21oi_2
XT3 f3 d7 dvdd vss sg13g2_inv_1
XT4 f4 d6 d5 d7 dvdd vss sg13g2_o21ai_1
XT5 f5 d7 d6 dvdd vss sg13g2_nand2_2
XT6 f6 d7 d6 d5 dvdd vss sg13g2_nand3_1

* binary bits, active low
XB7 f7 d4 dvdd vss sg13g2_inv_1
XB8 f8 d3 dvdd vss sg13g2_inv_1
XB9 f9 d2 dvdd vss sg13g2_inv_1
XB10 f10 d1 dvdd vss sg13g2_inv_1
XB11 f11 d0 dvdd vss sg13g2_inv_1

* test gating, the same nor2 as the clock path
XG0 g0 f0 ten dvdd vss sg13g2_nor2_1
XG1 g1 f1 ten dvdd vss sg13g2_nor2_1
XG2 g2 f2 ten dvdd vss sg13g2_nor2_1
XG3 g3 f3 ten dvdd vss sg13g2_nor2_1
XG4 g4 f4 ten dvdd vss sg13g2_nor2_2
XG5 g5 f5 ten dvdd vss sg13g2_nor2_2
XG6 g6 f6 ten dvdd vss sg13g2_nor2_2 $ rising output waits on the nand3 stack, so the stronger gate
XG7 g7 f7 ten dvdd vss sg13g2_nor2_1
XG8 g8 f8 ten dvdd vss sg13g2_nor2_1
XG9 g9 f9 ten dvdd vss sg13g2_nor2_1
XG10 g10 f10 ten dvdd vss sg13g2_nor2_1
XG11 g11 f11 ten dvdd vss sg13g2_nor2_1

* hold delay
* Data launched at the falling clk edge must reach the latches only after lclk has fallen there,
* so every path waits a delay cell and a buffer behind the clock path.
XDLY0 h0 g0 dvdd vss sg13g2_dlygate4sd3_1
XOUT0 x0 h0 dvdd vss sg13g2_buf_2
XDLY1 h1 g1 dvdd vss sg13g2_dlygate4sd3_1
XOUT1 x1 h1 dvdd vss sg13g2_buf_2
XDLY2 h2 g2 dvdd vss sg13g2_dlygate4sd3_1
XOUT2 x2 h2 dvdd vss sg13g2_buf_2
XDLY3 h3 g3 dvdd vss sg13g2_dlygate4sd3_1
XOUT3 x3 h3 dvdd vss sg13g2_buf_2
XDLY4 h4 g4 dvdd vss sg13g2_dlygate4sd3_1
XOUT4 x4 h4 dvdd vss sg13g2_buf_2
XDLY5 h5 g5 dvdd vss sg13g2_dlygate4sd3_1
XOUT5 x5 h5 dvdd vss sg13g2_buf_2
XDLY6 h6 g6 dvdd vss sg13g2_dlygate4sd3_1
XOUT6 x6 h6 dvdd vss sg13g2_buf_2
XDLY7 h7 g7 dvdd vss sg13g2_dlygate4sd3_1
XOUT7 x7 h7 dvdd vss sg13g2_buf_2
XDLY8 h8 g8 dvdd vss sg13g2_dlygate4sd3_1
XOUT8 x8 h8 dvdd vss sg13g2_buf_2
XDLY9 h9 g9 dvdd vss sg13g2_dlygate4sd3_1
XOUT9 x9 h9 dvdd vss sg13g2_buf_2
XDLY10 h10 g10 dvdd vss sg13g2_dlygate4sd3_1
XOUT10 x10 h10 dvdd vss sg13g2_buf_2
XDLY11 h11 g11 dvdd vss sg13g2_dlygate4sd3_1
XOUT11 x11 h11 dvdd vss sg13g2_buf_2

* routes to the latches
XW0 x0 vss cparasitic c=10f
XW1 x1 vss cparasitic c=10f
XW2 x2 vss cparasitic c=10f
XW3 x3 vss cparasitic c=10f
XW4 x4 vss cparasitic c=10f
XW5 x5 vss cparasitic c=10f
XW6 x6 vss cparasitic c=10f
XW7 x7 vss cparasitic c=10f
XW8 x8 vss cparasitic c=10f
XW9 x9 vss cparasitic c=10f
XW10 x10 vss cparasitic c=10f
XW11 x11 vss cparasitic c=10f
.ends decoder
