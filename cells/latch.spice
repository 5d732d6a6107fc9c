.subckt latch d clk q qb dvdd vss

* local clock inverse
XMCN clkn clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ small, only the pass pmos and keeper wait on it
XMCP clkn clk dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ twice the nmos for equal edges

* input buffers, true and inverted
XMI1N dn d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ charges the storage node through the pass gate
XMI1P dn d dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMI2N dp dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMI2P dp dn dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* pass gates into the storage pair
XMTAN m clk dn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ nmos opens first on the rising clock
XMTAP m clkn dn dvdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMTBN mp clk dp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMTBP mp clkn dp dvdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* clocked keeper, on only while clk is low
XMKA1P ka1 mp dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ weak, holds state only
XMKA2P m clk ka1 dvdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMKA2N m clkn ka2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMKA1N ka2 mp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMKB1P kb1 m dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMKB2P mp clk kb1 dvdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMKB2N mp clkn kb2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMKB1N kb2 m vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* output drivers
XMQN q m vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ drives 14 um of shifter input gate at drive 32
XMQP q m dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMQBN qb mp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQBP qb mp dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* wire loads
XWM m vss cparasitic c=1f
XWMP mp vss cparasitic c=1f
XWQ q vss cparasitic c=2f
XWQB qb vss cparasitic c=2f

.ends
