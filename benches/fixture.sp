* lonknob in its application: sources, code pins, meter and gate-driver load.
* inp = vcm + trip + step, where Vtrip is set to the DC trip point and the step
* is -100 mV, +10 mV at 20 ns, +100 mV edge_window later and -10 mV 80 ns after that.
* edge_window is the time each edge may take: lonknob/deck.py takes its windows
* from it, and the windows of benches/delay.sp must match it.
.param b_t0={tail_code-2*floor(tail_code/2)} b_t1={floor(tail_code/2)-2*floor(tail_code/4)} b_t2={floor(tail_code/4)}
.param b_s0={s2_code-2*floor(s2_code/2)} b_s1={floor(s2_code/2)}
* the threshold leaf at its reset: enable low, code 10
.param thr_code=10 thr_en=0
.param b_n0={thr_code-2*floor(thr_code/2)} b_n1={floor(thr_code/2)-2*floor(thr_code/4)}
+ b_n2={floor(thr_code/4)-2*floor(thr_code/8)} b_n3={floor(thr_code/8)-2*floor(thr_code/16)}
+ b_n4={floor(thr_code/16)-2*floor(thr_code/32)} b_n5={floor(thr_code/32)}
.include ../ip/lk_core.sp
.include ../ip/lonknob.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ibias ibias 0 5u

* INPUTS
Vcm cm 0 {vcm}
Rinm cm inm 1k
Vtrip tp cm dc 0
.param edge_window=70n
Vstep st tp dc 0 pwl(0 -0.1 20n -0.1 21n 0.01 {20n+edge_window} 0.01 {21n+edge_window} 0.1
+ {100n+edge_window} 0.1 {101n+edge_window} -0.01 {100n+2*edge_window} -0.01)
Rinp st inp 1k

* CODE AND SELECT PINS
Vt0 t0s 0 {vddd*b_t0}
Vt1 t1s 0 {vddd*b_t1}
Vt2 t2s 0 {vddd*b_t2}
Vs0 s0s 0 {vddd*b_s0}
Vs1 s1s 0 {vddd*b_s1}
Vsc scs 0 0
Vsd sds 0 0
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rs0 s0s s0 1k
Rs1 s1s s1 1k
Rsc scs sel_cs 1k
Rsd sds sel_dio 1k
Vn0 n0s 0 {vddd*b_n0}
Vn1 n1s 0 {vddd*b_n1}
Vn2 n2s 0 {vddd*b_n2}
Vn3 n3s 0 {vddd*b_n3}
Vn4 n4s 0 {vddd*b_n4}
Vn5 n5s 0 {vddd*b_n5}
Vten tens 0 {vddd*thr_en}
Rn0 n0s n0 1k
Rn1 n1s n1 1k
Rn2 n2s n2 1k
Rn3 n3s n3 1k
Rn4 n4s n4 1k
Rn5 n5s n5 1k
Rten tens thr_en 1k

* DUT
Xdut inp inm out test ibias t0 t1 t2 s0 s1 sel_cs sel_dio vddd vdd 0 n0 n1 n2 n3 n4 n5 thr_en lonknob

* METER ON TEST
Rmeter test 0 10meg
Cmeter test 0 20p

* GATE DRIVER'S FIRST INVERTER
XLN drv out 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
XLP drv out vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2
Cdrv drv 0 20f
Vhalf half 0 {vdd/2}
