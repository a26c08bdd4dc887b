* lk_stage2: NMOS common-source second stage; o2 falls when o1 rises. Its load is lk_s2_dac.
* Ports: o1 (input, from lk_preamp), o2 (output), vss.
* Operating point (tt, 27 C, 3.3 V, code (4,2)): 9 uA at o1 near 0.85 V.
.subckt lk_stage2 o1 o2 vss
* W/L 6 sets the switching point about 60 mV above the mirror's diode at the
* midpoint code, which evens the two edges; 1 um length keeps its gate under 15 fF
XN1 o2 o1 vss vss sg13_hv_nmos w=6u l=1u ng=1
.ends lk_stage2
