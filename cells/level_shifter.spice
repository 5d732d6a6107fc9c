.subckt level_shifter d db s sb vls vsh vsl dvdd vss drive=32

* every width scales with drive + 2, the 2 standing for the route to the array
.param k={drive+2}

* thin-oxide inputs under hv cascodes
* the cascode gates sit on vsl (about 1.5 v) rather than dvdd, so the hv device gets
* about 1.4 v of gate drive at the slow corners and the thin drains stay below 1 v
XMNA ia d vss vss sg13_lv_nmos w={0.4u*k} l=0.13u ng=1 m=1 $ keeps ia low so the cascode sees the full vsl drive
XMNB iab db vss vss sg13_lv_nmos w={0.4u*k} l=0.13u ng=1 m=1
XMCA a vsl ia vss sg13_hv_nmos w={0.55u*k} l=0.45u ng=1 m=1 $ sets the pull-down strength of stage one
XMCB ab vsl iab vss sg13_hv_nmos w={0.55u*k} l=0.45u ng=1 m=1

* cross-coupled loads on vls
XMPA a ab vls vls sg13_hv_pmos w={0.16u*k} l=0.4u ng=1 m=1 $ a third of the pull-down at ss cold
XMPB ab a vls vls sg13_hv_pmos w={0.16u*k} l=0.4u ng=1 m=1

* output stage for s
XMUS s a vsh vsh sg13_hv_pmos w={0.3u*k} l=0.4u ng=1 m=1 $ pulls s to vsh, 5 ff per unit in about 150 ps
XMDS vsl ab s vsh sg13_hv_pmos w={0.3u*k} l=0.4u ng=1 m=1 $ its source is s, so it is weaker than the pull-up and the overlap sits high

* output stage for sb
XMUSB sb ab vsh vsh sg13_hv_pmos w={0.3u*k} l=0.4u ng=1 m=1
XMDSB vsl a sb vsh sg13_hv_pmos w={0.3u*k} l=0.4u ng=1 m=1

* wire loads
XWA a vss cparasitic c=2f
XWAB ab vss cparasitic c=2f
XWS s vss cparasitic c=10f
XWSB sb vss cparasitic c=10f

.ends
