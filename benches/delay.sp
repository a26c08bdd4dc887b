lonknob delay: 10 mV beyond the DC trip point, both edges, through 1 kOhm with 1 ns edges, OUT into a driver inverter
.param vdd=3.3 vddd=1.2 vcm=0 tail_code=4 s2_code=2
.include fixture.sp

.control
save v(out) v(inp) v(tp) v(half) v(xdut.o2)

* DC TRIP, COARSE THEN FINE
* gmin stepping in factors of 3, not ngspice's 10: at ss, -40 C, 2.5 V, tail
* code 7, the coarse sweep's first point past the trip lost its operating
* point at factor 10, gmin and source stepping and the transient fallback
* alike (docs/design-notes.md, "The delay bench's cold trip sweeps")
option gminfactor = 3
dc vtrip -0.04 0.04 0.001
meas dc trip_coarse when v(out)=v(half)
let lo = trip_coarse - 0.0015
let hi = trip_coarse + 0.0015
dc vtrip $&lo $&hi 0.00005
meas dc trip when v(out)=v(half)
option gminfactor = 10
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"

* BOTH EDGES
* the transient starts from its own operating point at -100 mV
alter vtrip dc = $&trip
alter vstep dc = -0.1
tran 0.5n 240n
let vin = v(inp) - v(tp)
meas tran t_in_rise when vin=0 rise=1 from=15n to=90n
meas tran t_out_rise when v(out)=v(half) rise=1 from=15n to=90n
meas tran t_in_fall when vin=0 fall=1 from=165n to=240n
meas tran t_out_fall when v(out)=v(half) fall=1 from=165n to=240n
let delay_rise_ns = (t_out_rise - t_in_rise) * 1e9
let delay_fall_ns = (t_out_fall - t_in_fall) * 1e9
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_rise_ns
  let delay_ns = delay_fall_ns
end
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"

* CLAMPS HOLD STILL
* o2 closes a loop through each clamp while the input is held; peak to peak of
* o2 before the rising step, at +100 mV and after the falling step
meas tran ripple_low pp v(xdut.o2) from=5n to=19n
meas tran ripple_high pp v(xdut.o2) from=120n to=169n
meas tran ripple_after pp v(xdut.o2) from=215n to=239n
let clamp_ripple_mv = 1000 * ripple_low
if ripple_high > ripple_low
  let clamp_ripple_mv = 1000 * ripple_high
end
if 1000 * ripple_after > clamp_ripple_mv
  let clamp_ripple_mv = 1000 * ripple_after
end
echo "clamp_ripple_mv = $&clamp_ripple_mv"
.endc
.end
