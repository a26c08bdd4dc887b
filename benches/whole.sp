lonknob whole: the trim register (Icarus in d_cosim) loads code (6,1), threshold code 12 and the threshold leaf off serially, the trip point is searched at that code, then 10 mV of overdrive on both edges, OUT into a driver inverter
.param vdd=3.3 vddd=1.2 vcm=0
.param word=1550    $ the word in benches/whole.vec: (6,1), n = 12, thr_en low, test mux off
.csparam supply={vdd}
.csparam level={vddd}
.csparam word_in={word}
.include ../ip/lk_core.sp
.include ../ip/lonknob.sp

* TIMELINE
* the word is latched at 800 ns (benches/whole.vec); the trip search starts at
* t_search and holds each of its n_search steps for t_hold; both edges follow
.param t_search=950n t_hold=200n n_search=14
.param t_found={t_search+n_search*t_hold} t_decide={t_found+100n} edge_window=70n
.param t_end={t_decide+100n+2*edge_window}
.csparam search_start={t_search}
.csparam hold={t_hold}
.csparam steps={n_search}
.csparam decide={t_decide}
.csparam window={edge_window}
.csparam end_time={t_end}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ibias ibias 0 5u

* INPUTS
* inp = vcm + trip + step: the step is -100 mV while the word loads, 0 during
* the search (Vtrip is set to each candidate), then -100 mV for 94 ns, +10 mV at
* t_decide, +100 mV edge_window later and -10 mV 80 ns after that
Vcm cm 0 {vcm}
Rinm cm inm 1k
Vtrip tp cm dc 0
Vstep st tp dc -0.1 pwl(0 -0.1 {t_search} -0.1 {t_search+1n} 0 {t_found+5n} 0 {t_found+6n} -0.1
+ {t_decide} -0.1 {t_decide+1n} 0.01 {t_decide+edge_window} 0.01 {t_decide+edge_window+1n} 0.1
+ {t_decide+80n+edge_window} 0.1 {t_decide+81n+edge_window} -0.01 {t_end} -0.01)
Rinp st inp 1k

* TESTER PATTERN
* reset, the word MSB first, the latch edge (benches/whole.vec)
Apattern [rst_n sclk sdi le] pattern
.model pattern d_source input_file="$ROOT/benches/whole.vec"

* TRIM REGISTER
* Icarus runs build/lk_trim.vvp (make); ports in declaration order, vectors MSB first
Aregister [rst_n sclk sdi le]
+ [sdo reg_t2 reg_t1 reg_t0 reg_s1 reg_s0 reg_sel_cs reg_sel_dio reg_n5 reg_n4 reg_n3 reg_n2 reg_n1 reg_n0 reg_thr_en] lk_trim
.model lk_trim d_cosim simulation="ivlng" sim_args=["$ROOT/build/lk_trim.vvp"] delay=10p

* CODE, SELECT AND ENABLE PINS
* the register's outputs at VDDD with 1 ns edges, through 1 kOhm as in the fixture
Abridge [reg_t0 reg_t1 reg_t2 reg_s0 reg_s1 reg_sel_cs reg_sel_dio reg_n0 reg_n1 reg_n2 reg_n3 reg_n4 reg_n5 reg_thr_en]
+ [t0s t1s t2s s0s s1s scs sds n0s n1s n2s n3s n4s n5s tens] level
.model level dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rs0 s0s s0 1k
Rs1 s1s s1 1k
Rsc scs sel_cs 1k
Rsd sds sel_dio 1k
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

.control
save v(out) v(inp) v(tp) v(t0) v(t1) v(t2) v(s0) v(s1) v(sel_cs) v(sel_dio)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(thr_en)

* LOAD THE WORD
* Icarus runs once in an ngspice process: a second analysis, a DC sweep
* included, finds the register's simulation spent. So the trip search runs in
* the same transient, paused after each step, with the code held by the register.
let t_stop = search_start
stop when time > $&t_stop
tran 0.5n $&end_time

* TRIP SEARCH AT THE LOADED CODE
* bisection over -40 to +40 mV; OUT is read at the end of each hold
let lo = -0.04
let hi = 0.04
let k = 0
while k < steps
  let mid = (lo + hi) / 2
  alter vtrip dc = $&mid
  let k = k + 1
  let t_stop = search_start + k * hold
  delete all
  stop when time > $&t_stop
  resume
  let last = length(v(out)) - 1
  if v(out)[last] > supply / 2
    let hi = mid
  else
    let lo = mid
  end
end
let trip = (lo + hi) / 2

* BOTH EDGES
alter vtrip dc = $&trip
delete all
resume
let vin = v(inp) - v(tp)
let half = supply / 2
let rise_from = decide - 5n
let rise_to = decide + window
let fall_from = decide + window + 75n
let fall_to = decide + 2 * window + 80n
let t_in_rise = -1
let t_out_rise = -1
let t_in_fall = -1
let t_out_fall = -1
meas tran t_in_rise when vin=0 rise=1 from=$&rise_from to=$&rise_to
meas tran t_out_rise when v(out)=$&half rise=1 from=$&rise_from to=$&rise_to
meas tran t_in_fall when vin=0 fall=1 from=$&fall_from to=$&fall_to
meas tran t_out_fall when v(out)=$&half fall=1 from=$&fall_from to=$&fall_to

* OUT LEVELS
* settled low before the rising step, settled high before the falling one
let low_from = decide - 20n
let high_from = decide + window + 60n
let high_to = decide + window + 80n
let out_low = -1
let out_high = -1
meas tran out_low avg v(out) from=$&low_from to=$&decide
meas tran out_high avg v(out) from=$&high_from to=$&high_to

* CODE READ BACK
* the word {thr_en n5..n0 sel_dio sel_cs s1 s0 t2 t1 t0} as a number,
* t + 8 s + 32 sel_cs + 64 sel_dio + 128 n + 8192 thr_en;
* each pin must sit within 10 % of a rail at the end of the run, so a register
* that never ran or an unknown output gives no word
let word_out = 0
let weight = 1
let clean = 1
foreach pin t0 t1 t2 s0 s1 sel_cs sel_dio n0 n1 n2 n3 n4 n5 thr_en
  let pin_v = v($pin)[length(v($pin)) - 1] / level
  if pin_v > 0.9
    let word_out = word_out + weight
  else
    if pin_v > 0.1
      let clean = 0
    end
  end
  let weight = 2 * weight
end
let whole_tail_code = word_out - 8 * floor(word_out / 8)
let whole_s2_code = floor(word_out / 8) - 4 * floor(word_out / 32)
let whole_thr_code = floor(word_out / 128) - 64 * floor(word_out / 8192)
let whole_thr_en = floor(word_out / 8192)
let whole_code_error = abs(word_out - word_in)

* FIGURES
* a search that ends at an end of its range found no trip point
if abs(trip) < 0.0399
  let whole_trip_mv = 1000 * trip
  echo "whole_trip_mv = $&whole_trip_mv"
end
let edges = 0
if t_in_rise > 0
  if t_out_rise > t_in_rise
    let whole_delay_rise_ns = (t_out_rise - t_in_rise) * 1e9
    echo "whole_delay_rise_ns = $&whole_delay_rise_ns"
    let edges = edges + 1
  end
end
if t_in_fall > 0
  if t_out_fall > t_in_fall
    let whole_delay_fall_ns = (t_out_fall - t_in_fall) * 1e9
    echo "whole_delay_fall_ns = $&whole_delay_fall_ns"
    let edges = edges + 1
  end
end
if edges > 1
  let whole_delay_ns = whole_delay_rise_ns
  if whole_delay_fall_ns > whole_delay_rise_ns
    let whole_delay_ns = whole_delay_fall_ns
  end
  echo "whole_delay_ns = $&whole_delay_ns"
end
if out_low > -1
  let whole_out_low_frac = out_low / supply
  echo "whole_out_low_frac = $&whole_out_low_frac"
end
if out_high > -1
  let whole_out_high_frac = out_high / supply
  echo "whole_out_high_frac = $&whole_out_high_frac"
end
if clean > 0
  echo "whole_code = $&word_out"
  echo "whole_tail_code = $&whole_tail_code"
  echo "whole_s2_code = $&whole_s2_code"
  echo "whole_thr_code = $&whole_thr_code"
  echo "whole_thr_en = $&whole_thr_en"
  echo "whole_code_error = $&whole_code_error"
end
.endc
.end
