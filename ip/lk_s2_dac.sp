.subckt lk_s2_dac ibias o2 s0 s1 vdd vss

* CODE INVERTERS
XI0N sb0 s0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XI0P sb0 s0 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XI1N sb1 s1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XI1P sb1 s1 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

* SOURCE SWITCHES
* same 2 um per unit as the tail DAC, so both DACs share one reference drop
XSB sb vss vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2
XS0 s0n sb0 vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2
XS1 s1n sb1 vdd vdd sg13_hv_pmos w=12u l=0.4u ng=4

* KEEPERS
* an off leg's source node is tied to the gate line, so its units sit at
* Vsg = 0 with every node defined
XK0 s0n s0 ibias vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XK1 s1n s1 ibias vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

* BASE LEG, 3 UNITS
* the tail DAC's 2u/4u unit: 1 uA each
XB1 o2 ibias sb vdd sg13_hv_pmos w=2u l=4u ng=1
XB2 o2 ibias sb vdd sg13_hv_pmos w=2u l=4u ng=1
XB3 o2 ibias sb vdd sg13_hv_pmos w=2u l=4u ng=1

* LEG S0, 3 UNITS
XL01 o2 ibias s0n vdd sg13_hv_pmos w=2u l=4u ng=1
XL02 o2 ibias s0n vdd sg13_hv_pmos w=2u l=4u ng=1
XL03 o2 ibias s0n vdd sg13_hv_pmos w=2u l=4u ng=1

* LEG S1, 6 UNITS
XL11 o2 ibias s1n vdd sg13_hv_pmos w=2u l=4u ng=1
XL12 o2 ibias s1n vdd sg13_hv_pmos w=2u l=4u ng=1
XL13 o2 ibias s1n vdd sg13_hv_pmos w=2u l=4u ng=1
XL14 o2 ibias s1n vdd sg13_hv_pmos w=2u l=4u ng=1
XL15 o2 ibias s1n vdd sg13_hv_pmos w=2u l=4u ng=1
XL16 o2 ibias s1n vdd sg13_hv_pmos w=2u l=4u ng=1

* WIRE LOADS
XC1 sb0 vss cparasitic c=3f
XC2 sb1 vss cparasitic c=3f
XC3 sb vss cparasitic c=3f
XC4 s0n vss cparasitic c=3f
XC5 s1n vss cparasitic c=4f
.ends lk_s2_dac
