.subckt lonknob inp inm out test ibias t0 t1 t2 s0 s1 sel_cs sel_dio vddd vdd vss n0 n1 n2 n3 n4 n5 thr_en

* LEVEL SHIFTERS
XLT0 t0 t0h vddd vdd vss lk_lshift
XLT1 t1 t1h vddd vdd vss lk_lshift
XLT2 t2 t2h vddd vdd vss lk_lshift
XLS0 s0 s0h vddd vdd vss lk_lshift
XLS1 s1 s1h vddd vdd vss lk_lshift
XLSC sel_cs selch vddd vdd vss lk_lshift
XLSD sel_dio seldh vddd vdd vss lk_lshift

* COMPARATOR
Xcore inp inm o2 cs dio ibias t0h t1h t2h s0h s1h vdd vss o1 lk_core
Xbuf o2 out ibias vdd vss lk_outbuf
Xmux cs dio test selch seldh vdd vss lk_testmux

* THRESHOLD TRIM
* off at reset (thr_en low); its code and enable shifters are its own
Xthr o1 dio ibias t0h t1h t2h n0 n1 n2 n3 n4 n5 thr_en vddd vdd vss lk_thresh

* WIRE LOADS
* code lines run about 60 um from the shifters to the DAC switches
XC1 t0h vss cparasitic c=8f
XC2 t1h vss cparasitic c=8f
XC3 t2h vss cparasitic c=8f
XC4 s0h vss cparasitic c=8f
XC5 s1h vss cparasitic c=8f
XC6 selch vss cparasitic c=5f
XC7 seldh vss cparasitic c=5f
XC8 out vss cparasitic c=4f
.ends lonknob
