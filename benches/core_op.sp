lk_core operating point: pair source-drain voltage V(cs) - V(dio), 5 uA bias, inputs at 0 V through 1 kOhm, code (4,2)
.param vdd=3.3 tail_code=4 s2_code=2
.param b_t0={tail_code-2*floor(tail_code/2)} b_t1={floor(tail_code/2)-2*floor(tail_code/4)} b_t2={floor(tail_code/4)}
.param b_s0={s2_code-2*floor(s2_code/2)} b_s1={floor(s2_code/2)}
.include ../ip/lk_core.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias ibias 0 5u

* INPUTS
Rinp 0 inp 1k
Rinm 0 inm 1k

* CODES AT VDD LEVELS
Vt0 t0 0 {vdd*b_t0}
Vt1 t1 0 {vdd*b_t1}
Vt2 t2 0 {vdd*b_t2}
Vs0 s0 0 {vdd*b_s0}
Vs1 s1 0 {vdd*b_s1}

* CORE WITH ITS OUTPUT LOAD
Xcore inp inm o2 cs dio ibias t0 t1 t2 s0 s1 vdd 0 o1 lk_core
XBN o2b o2 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
XBP o2b o2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1

.control
op
let pair_vsd_mv = 1000 * (v(cs) - v(dio))
echo "pair_vsd_mv = $&pair_vsd_mv"
.endc
.end
