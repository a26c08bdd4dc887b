.subckt lk_testmux cs dio test sel_cs sel_dio vdd vss

* CS GATE (1.3 to 2.0 V)
* select inverter, drives the PMOS gate only
XMICN sel_cs_b sel_cs vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* twice the NMOS width
XMICP sel_cs_b sel_cs vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
* PMOS carries cs, since near 2 V the NMOS has no overdrive at VDD 2.5 V.
* 10 um for at most 0.28 mV of error (cs 1.3 V, ss, -40 C, VDD 2.5 V). Drain
* on cs, because with two fingers the drain is the smaller, shared diffusion.
XMCSP cs sel_cs_b test vdd sg13_hv_pmos w=10u l=0.4u ng=2
* NMOS helps at the low end of the range
XMCSN test sel_cs cs vss sg13_hv_nmos w=2u l=0.45u ng=1

* DIO GATE (0.6 to 0.95 V)
* select inverter, drives the PMOS gate only
XMIDN sel_dio_b sel_dio vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* twice the NMOS width
XMIDP sel_dio_b sel_dio vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
* NMOS carries dio, since at 0.6 V the PMOS is near its threshold. 2 um for at
* most 0.13 mV of error (dio 0.95 V, ss, -40 C, VDD 2.5 V).
XMDIN test sel_dio dio vss sg13_hv_nmos w=2u l=0.45u ng=1
* PMOS for the high end of the range
XMDIP test sel_dio_b dio vdd sg13_hv_pmos w=1u l=0.4u ng=1

* WIRE LOAD
* select inverter to the PMOS gate, 5 um
XCCS sel_cs_b vss cparasitic c=2.5f
* select inverter to the PMOS gate, 5 um
XCDIO sel_dio_b vss cparasitic c=2.5f
.ends lk_testmux
