.subckt lk_stage2 o1 o2 vss

* W/L 6 puts the switching point near the mirror's diode at the midpoint
* code; 3u/0.5u keeps its gate and its Miller capacitance on o1 small
XN1 o2 o1 vss vss sg13_hv_nmos w=3u l=0.5u ng=1
.ends lk_stage2
