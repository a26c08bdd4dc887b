.subckt lk_core inp inm o2 cs dio ibias t0 t1 t2 s0 s1 vdd vss o1
Xtail ibias cs t0 t1 t2 vdd vss lk_tail_dac
Xpre inp inm cs dio o1 vdd vss lk_preamp
Xs2 o1 o2 vss lk_stage2
Xclamp o1 o2 cs vss lk_clamp
Xload ibias o2 s0 s1 vdd vss lk_s2_dac

* WIRE LOADS
* The schematic leaves keep these for the held-out dies. Except ibias (120 um
* across both DACs) they are the drawn core's extracted wiring (layout/lk_core.py,
* signoff extract), which holds cs's trunk down the DAC array.
XC1 ibias vss cparasitic c=14f
XC2 cs vss cparasitic c=90f
XC3 dio vss cparasitic c=20f
XC4 o1 vss cparasitic c=11f
XC5 o2 vss cparasitic c=15f
.ends lk_core
