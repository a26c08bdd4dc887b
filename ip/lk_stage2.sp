* lk_stage2: NMOS common-source second stage; o2 falls when o1 rises. Its load is lk_s2_dac.
* Ports: o1 (input, from lk_preamp), o2 (output), vss.
* Operating point (tt, 27 C, 3.3 V, code (4,2)): sinks its 9 uA load at o1 = 0.77 V, where dio
* sits at 0.79 V (DC sweep of o1 with both DACs, schematic).
.subckt lk_stage2 o1 o2 vss
* W/L 6 puts the switching point within 25 mV of the mirror's diode at the
* midpoint code; stronger or weaker moved delay from one edge to the other.
* 1 um length keeps its gate under 15 fF
XN1 o2 o1 vss vss sg13_hv_nmos w=6u l=1u ng=1
.ends lk_stage2
