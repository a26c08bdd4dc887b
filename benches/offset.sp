lonknob offset: DC trip point of inp against inm before any trim, OUT into a driver inverter
.param vdd=3.3 vddd=1.2 vcm=0 tail_code=4 s2_code=2
.include fixture.sp

.control
save v(out) v(half)

* DC TRIP, COARSE THEN FINE
dc vtrip -0.04 0.04 0.001
meas dc trip_coarse when v(out)=v(half)
let lo = trip_coarse - 0.0015
let hi = trip_coarse + 0.0015
dc vtrip $&lo $&hi 0.00005
meas dc trip when v(out)=v(half)
let vos_mv = trip * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
