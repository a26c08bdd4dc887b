* lk_preamp: PMOS-input differential preamp with an NMOS mirror load; o1 rises when inp > inm.
* Ports: inp, inm (common mode 0 to 0.3 V), cs (pair common source, fed by lk_tail_dac),
*        dio (mirror diode node, inp side), o1 (output, inm side), vdd, vss.
* Operating point (tt, 27 C, 3.3 V, code (4,2), vcm 0): cs 1.31 V, dio 0.79 V, 10 uA a side
* (op of lk_core, schematic).
.subckt lk_preamp inp inm cs dio o1 vdd vss

* INPUT PAIR
* two 40u/0.5u units a side: 40 um^2 a side for offset, and W/L 160 keeps the
* pair near weak inversion, where 10 mV buys the most current; laid ABBA.
* Bodies on vdd: the body effect lifts cs by about 0.5 V, which keeps the pair
* saturated over the mirror's Vgs with its gates at 0 V
XPA1 dio inp cs vdd sg13_hv_pmos w=40u l=0.5u ng=8
XPA2 dio inp cs vdd sg13_hv_pmos w=40u l=0.5u ng=8
XPB1 o1 inm cs vdd sg13_hv_pmos w=40u l=0.5u ng=8
XPB2 o1 inm cs vdd sg13_hv_pmos w=40u l=0.5u ng=8

* MIRROR LOAD
* 2 um length for gain and match; W/L 5 keeps dio low enough that the pair stays
* saturated at 0 V inputs (212 mV of margin at ss, -40 C, 2.5 V, top code: preamp_op)
XND1 dio dio vss vss sg13_hv_nmos w=5u l=2u ng=1
XND2 dio dio vss vss sg13_hv_nmos w=5u l=2u ng=1
XNO1 o1 dio vss vss sg13_hv_nmos w=5u l=2u ng=1
XNO2 o1 dio vss vss sg13_hv_nmos w=5u l=2u ng=1
.ends lk_preamp
