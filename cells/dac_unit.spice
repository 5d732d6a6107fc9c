* m is a parameter passed to every device, because ngspice drops its own
* instance multiplier when this file is included twice
.subckt dac_unit bp bn outp outn s sb vbn vbc vbt gn na nc nca ncc vss m=1

* main source and cascode
XM0  na   vbn vss vss sg13_hv_nmos w=6u   l=4.5u ng=5 m={m} $ 27 um2 for matching, five fingers of mc0
XM1  nc   vbc na  vss sg13_hv_nmos w=3u   l=1u   ng=5 m={m} $ short l keeps vdsat near 0.2 V

* complementary source and cascode
XMC0 nca  vbn vss vss sg13_hv_nmos w=1.2u l=4.5u ng=1 m={m} $ one fifth of m0, same length
XMC1 ncc  vbc nca vss sg13_hv_nmos w=0.6u l=1u   ng=1 m={m} $ one fifth of m1

* switches
XSA  bp   s   nc  vss sg13_hv_nmos w=1.5u l=0.45u ng=2 m={m} $ five times sca, same current density
XSB  bn   sb  nc  vss sg13_hv_nmos w=1.5u l=0.45u ng=2 m={m} $ as sa
XSCA bn   s   ncc vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m={m} $ the kit's minimum width
XSCB bp   sb  ncc vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m={m} $ as sca

* top cascodes
XTP  outp vbt bp  vss sg13_hv_nmos w=1u   l=0.45u ng=1 m={m} $ near weak inversion at 1.57 uA for gm
XTN  outn gn  bn  vss sg13_hv_nmos w=1u   l=0.45u ng=1 m={m} $ as tp

* wire loads per unit, from the kit's capacitance per length for the drawn floorplan
Xwbp  bp   vss cparasitic c={3.4f*m} $ 23 um of metal2 strap, 9 um of metal1, 12 um of channel track
Xwbn  bn   vss cparasitic c={3.5f*m} $ 23 um of metal2 strap, 10 um of metal1, 12 um of channel track
Xwnc  nc   vss cparasitic c={3.9f*m} $ 23 um of metal2 strap, 14 um of metal1, 12 um of channel track
Xwncc ncc  vss cparasitic c={3.6f*m} $ 23 um of metal2 strap, 11 um of metal1, 12 um of channel track
Xws   s    vss cparasitic c={3.8f*m} $ 23 um of metal2 strap, 10 um of gate poly, 12 um of channel track
Xwsb  sb   vss cparasitic c={3.8f*m}
Xwop  outp vss cparasitic c={1.3f*m} $ 12 um share of the 0.5 um metal4 column bus, 6 um of metal1
Xwon  outn vss cparasitic c={1.3f*m}

.ends dac_unit
