.subckt lk_tail_dac ibias cs t0 t1 t2 vdd vss

* CODE INVERTERS
* minimum hv inverters: they only hold the leg switches
XI0N tb0 t0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XI0P tb0 t0 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XI1N tb1 t1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XI1P tb1 t1 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XI2N tb2 t2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XI2P tb2 t2 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

* SOURCE SWITCHES
* 2 um of width per 1 uA unit, so the drop is small beside a unit's 1 V of Vsg;
* the reference and base leg carry the same switch, always on, so every unit
* sees the same source
XSR sr vss vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
XSB sb vss vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2
XS0 s0n tb0 vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2
XS1 s1n tb1 vdd vdd sg13_hv_pmos w=16u l=0.4u ng=4
XS2 s2n tb2 vdd vdd sg13_hv_pmos w=32u l=0.4u ng=8

* KEEPERS
* an off leg's source node is tied to the gate line, so its units sit at
* Vsg = 0 with every node defined
XK0 s0n t0 ibias vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XK1 s1n t1 ibias vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XK2 s2n t2 ibias vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

* REFERENCE, 5 UNITS
* unit 2u/4u: 1 uA at Vov about 0.25 V, 8 um^2 a unit for matching
XR1 ibias ibias sr vdd sg13_hv_pmos w=2u l=4u ng=1
XR2 ibias ibias sr vdd sg13_hv_pmos w=2u l=4u ng=1
XR3 ibias ibias sr vdd sg13_hv_pmos w=2u l=4u ng=1
XR4 ibias ibias sr vdd sg13_hv_pmos w=2u l=4u ng=1
XR5 ibias ibias sr vdd sg13_hv_pmos w=2u l=4u ng=1

* BASE LEG, 4 UNITS
XB1 cs ibias sb vdd sg13_hv_pmos w=2u l=4u ng=1
XB2 cs ibias sb vdd sg13_hv_pmos w=2u l=4u ng=1
XB3 cs ibias sb vdd sg13_hv_pmos w=2u l=4u ng=1
XB4 cs ibias sb vdd sg13_hv_pmos w=2u l=4u ng=1

* LEG T0, 4 UNITS
XL01 cs ibias s0n vdd sg13_hv_pmos w=2u l=4u ng=1
XL02 cs ibias s0n vdd sg13_hv_pmos w=2u l=4u ng=1
XL03 cs ibias s0n vdd sg13_hv_pmos w=2u l=4u ng=1
XL04 cs ibias s0n vdd sg13_hv_pmos w=2u l=4u ng=1

* LEG T1, 8 UNITS
XL11 cs ibias s1n vdd sg13_hv_pmos w=2u l=4u ng=1
XL12 cs ibias s1n vdd sg13_hv_pmos w=2u l=4u ng=1
XL13 cs ibias s1n vdd sg13_hv_pmos w=2u l=4u ng=1
XL14 cs ibias s1n vdd sg13_hv_pmos w=2u l=4u ng=1
XL15 cs ibias s1n vdd sg13_hv_pmos w=2u l=4u ng=1
XL16 cs ibias s1n vdd sg13_hv_pmos w=2u l=4u ng=1
XL17 cs ibias s1n vdd sg13_hv_pmos w=2u l=4u ng=1
XL18 cs ibias s1n vdd sg13_hv_pmos w=2u l=4u ng=1

* LEG T2, 16 UNITS
XL21 cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1
XL22 cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1
XL23 cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1
XL24 cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1
XL25 cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1
XL26 cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1
XL27 cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1
XL28 cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1
XL29 cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1
XL2A cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1
XL2B cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1
XL2C cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1
XL2D cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1
XL2E cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1
XL2F cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1
XL2G cs ibias s2n vdd sg13_hv_pmos w=2u l=4u ng=1

* WIRE LOADS
* unit array about 40 um across
XC1 tb0 vss cparasitic c=3f
XC2 tb1 vss cparasitic c=3f
XC3 tb2 vss cparasitic c=3f
XC4 sr vss cparasitic c=3f
XC5 sb vss cparasitic c=3f
XC6 s0n vss cparasitic c=4f
XC7 s1n vss cparasitic c=5f
XC8 s2n vss cparasitic c=7f
.ends lk_tail_dac
