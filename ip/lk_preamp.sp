.subckt lk_preamp inp inm cs dio o1 vdd vss

* INPUT PAIR
* two 20u/1u units a side: 40 um^2 a side for offset (1.97 mV sigma with the
* mirror), and L 1 um doubles the output resistance on o1, so a 0.2 V gap
* between stage two's switching point and dio is under 1 mV at the input.
* 20 um rather than 40 um of width halves the drains on o1. Laid ABBA. o1 is on the inp side, so o1 falls when inp rises.
* Bodies on vdd: the body effect lifts cs by about 0.5 V, which keeps the pair
* saturated over the mirror's Vgs with its gates at 0 V
XPA1 dio inm cs vdd sg13_hv_pmos w=20u l=1u ng=4
XPA2 dio inm cs vdd sg13_hv_pmos w=20u l=1u ng=4
XPB1 o1 inp cs vdd sg13_hv_pmos w=20u l=1u ng=4
XPB2 o1 inp cs vdd sg13_hv_pmos w=20u l=1u ng=4

* MIRROR LOAD
* 2 um length for gain and match; W/L 5 keeps dio low enough that the pair stays
* saturated at 0 V inputs
XND1 dio dio vss vss sg13_hv_nmos w=5u l=2u ng=1
XND2 dio dio vss vss sg13_hv_nmos w=5u l=2u ng=1
XNO1 o1 dio vss vss sg13_hv_nmos w=5u l=2u ng=1
XNO2 o1 dio vss vss sg13_hv_nmos w=5u l=2u ng=1
.ends lk_preamp
