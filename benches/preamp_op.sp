lonknob preamp operating point: input pair saturation margin V(cs) - V(dio) - Vdsat at input common mode vcm, lowest and highest tail code
.param vdd=3.3 vcm=0 s2_code=2
.param b_s0={s2_code-2*floor(s2_code/2)} b_s1={floor(s2_code/2)}
.include ../ip/lk_core.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias ibias 0 5u

* INPUTS
* both at vcm through 1 kOhm; the dio side is measured, since o1 sits within
* tens of mV of dio at the trip point and swings with the input elsewhere
Vcm cm 0 {vcm}
Rinp cm inp 1k
Rinm cm inm 1k

* CODES AT VDD LEVELS
* the core sees its codes after the level shifters; tail code 0 here, 7 by alter
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vs0 s0 0 {vdd*b_s0}
Vs1 s1 0 {vdd*b_s1}

* MATCHED PAIR SIDE
* Two bench copies of one pair side at half the nominal tail current give
* Vdsat. The margin is read from the core's own nodes, so it holds for the
* extracted core, whose devices carry other names.
Ihalf rs 0 2u
XR1 0 cm rs vdd sg13_hv_pmos w=20u l=1u ng=4
XR2 0 cm rs vdd sg13_hv_pmos w=20u l=1u ng=4

* CORE WITH ITS OUTPUT LOAD
Xcore inp inm o2 cs dio ibias t0 t1 t2 s0 s1 vdd 0 o1 lk_core
XBN o2b o2 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
XBP o2b o2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1

.control
* LOWEST TAIL CODE
op
let low_mv = 1000 * (v(cs) - v(dio) - @n.xr1.nsg13_hv_pmos[vdss])
echo "sat_margin_low_mv = $&low_mv"
set low = "$&low_mv"

* HIGHEST TAIL CODE
alter vt0 dc = $&vdd
alter vt1 dc = $&vdd
alter vt2 dc = $&vdd
alter ihalf dc = 16u
op
let high_mv = 1000 * (v(cs) - v(dio) - @n.xr1.nsg13_hv_pmos[vdss])
echo "sat_margin_high_mv = $&high_mv"

let sat_margin_mv = $low
if high_mv < sat_margin_mv
  let sat_margin_mv = high_mv
end
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
