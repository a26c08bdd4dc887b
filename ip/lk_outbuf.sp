.subckt lk_outbuf o2 out ibias vdd vss

* THRESHOLD STAGE
* An NMOS against a 2 uA source from the tail reference switches where it sinks
* 2 uA, a device threshold that does not follow VDD.
XMTH n1 o2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* two reference units, 2 uA
XMB1 n1 ibias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XMB2 n1 ibias vdd vdd sg13_hv_pmos w=2u l=4u ng=1

* SKEWED INVERTER
* n1 rises on 2 uA only, so a weak PMOS puts the threshold near the NMOS
* threshold at any VDD: 4 times more PMOS current at 3.6 V moves it by under 0.1 V
XN2 n2 n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XP2 n2 n1 vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1

* BUFFER
* light load for the weak PMOS above
XN3 n3 n2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XP3 n3 n2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1

* OUTPUT
* sized for the gate driver's first inverter (NMOS 2u, PMOS 4u) and its route
XN4 out n3 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XP4 out n3 vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2

* WIRE LOADS
XC1 n1 vss cparasitic c=2f
XC2 n2 vss cparasitic c=2f
XC3 n3 vss cparasitic c=2f
.ends lk_outbuf
