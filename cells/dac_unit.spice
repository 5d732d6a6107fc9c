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
XTP  outp vbt bp  vss sg13_hv_nmos w=2u   l=0.45u ng=2 m={m} $ most gm per branch capacitance at 1.57 uA, bp on the shared diffusion
XTN  outn gn  bn  vss sg13_hv_nmos w=2u   l=0.45u ng=2 m={m} $ as tp

.ends dac_unit
