* lk_outbuf: three push-pull inverters from o2 to OUT; OUT is high when o2 is low.
* Ports: o2 (from lk_stage2), out (to the gate driver's first sg13_hv inverter), vdd, vss.
* Operating point: no static current with o2 at a rail.
.subckt lk_outbuf o2 out vdd vss
* first inverter: smallest gate, since o2 slews on 3 to 12 uA
XN1 n1 o2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XP1 n1 o2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
* taper by 2
XN2 n2 n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XP2 n2 n1 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
* output: sized for the gate driver's first inverter (NMOS 2u, PMOS 4u) and its route
XN3 out n2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XP3 out n2 vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2

* WIRE LOADS
XC1 n1 vss cparasitic c=2f
XC2 n2 vss cparasitic c=2f
.ends lk_outbuf
