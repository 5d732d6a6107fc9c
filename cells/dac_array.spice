.include dac_unit.spice

.subckt dac_array outp outn tpad s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gt0 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8 gt9 gt10 gt11 vbn vbc vbt vlo vss

* segments, one unit each with m at its weight
Xu0  bp0  bn0  outp outn s0  sb0  vbn vbc vbt gn0  na0 nc0 nca0 ncc0 vss dac_unit m=32 $ t0
Xu1  bp1  bn1  outp outn s1  sb1  vbn vbc vbt gn1  na1 nc1 nca1 ncc1 vss dac_unit m=32 $ t1
Xu2  bp2  bn2  outp outn s2  sb2  vbn vbc vbt gn2  na2 nc2 nca2 ncc2 vss dac_unit m=32 $ t2
Xu3  bp3  bn3  outp outn s3  sb3  vbn vbc vbt gn3  na3 nc3 nca3 ncc3 vss dac_unit m=32 $ t3
Xu4  bp4  bn4  outp outn s4  sb4  vbn vbc vbt gn4  na4 nc4 nca4 ncc4 vss dac_unit m=32 $ t4
Xu5  bp5  bn5  outp outn s5  sb5  vbn vbc vbt gn5  na5 nc5 nca5 ncc5 vss dac_unit m=32 $ t5
Xu6  bp6  bn6  outp outn s6  sb6  vbn vbc vbt gn6  na6 nc6 nca6 ncc6 vss dac_unit m=32 $ t6
Xu7  bp7  bn7  outp outn s7  sb7  vbn vbc vbt gn7  na7 nc7 nca7 ncc7 vss dac_unit m=16 $ b4
Xu8  bp8  bn8  outp outn s8  sb8  vbn vbc vbt gn8  na8 nc8 nca8 ncc8 vss dac_unit m=8  $ b3
Xu9  bp9  bn9  outp outn s9  sb9  vbn vbc vbt gn9  na9 nc9 nca9 ncc9 vss dac_unit m=4  $ b2
Xu10 bp10 bn10 outp outn s10 sb10 vbn vbc vbt gn10 na10 nc10 nca10 ncc10 vss dac_unit m=2  $ b1
Xu11 bp11 bn11 outp outn s11 sb11 vbn vbc vbt gn11 na11 nc11 nca11 ncc11 vss dac_unit m=1  $ b0

* test cascodes, each the size of the segment's tn
XTT0  tpad gt0  bn0  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTT1  tpad gt1  bn1  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTT2  tpad gt2  bn2  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTT3  tpad gt3  bn3  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTT4  tpad gt4  bn4  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTT5  tpad gt5  bn5  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTT6  tpad gt6  bn6  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTT7  tpad gt7  bn7  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=16
XTT8  tpad gt8  bn8  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8
XTT9  tpad gt9  bn9  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=4
XTT10 tpad gt10 bn10 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=2
XTT11 tpad gt11 bn11 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* off dummies on branch p
XTD0  tpad vlo  bp0  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTD1  tpad vlo  bp1  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTD2  tpad vlo  bp2  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTD3  tpad vlo  bp3  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTD4  tpad vlo  bp4  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTD5  tpad vlo  bp5  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTD6  tpad vlo  bp6  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32
XTD7  tpad vlo  bp7  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=16
XTD8  tpad vlo  bp8  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8
XTD9  tpad vlo  bp9  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=4
XTD10 tpad vlo  bp10 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=2
XTD11 tpad vlo  bp11 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* output and pad buses
Xwop  outp vss cparasitic c=50f $ 0.56 mm of 2 um metal5 row bus, 0.18 mm of metal4 through the ring
Xwon  outn vss cparasitic c=50f
Xwtp  tpad vss cparasitic c=120f $ 1.7 mm of 0.5 um metal3, channel lines and the side line

.ends dac_array
