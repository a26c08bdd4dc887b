lonknob trip: DC trip point of inp against inm at every code, largest distance from the midpoint code's
.param vdd=3.3 vddd=1.2 vcm=0 tail_code=4 s2_code=2
.csparam level={vddd}
.include fixture.sp

.control
save v(out) v(half)
set highest = -1
set lowest = 1
set code = 0
while $code < 32

  * CODE PINS
  let tail = floor($code / 4)
  let s2 = $code - 4 * tail
  let v0 = level * (tail - 2 * floor(tail / 2))
  let v1 = level * (floor(tail / 2) - 2 * floor(tail / 4))
  let v2 = level * floor(tail / 4)
  let w0 = level * (s2 - 2 * floor(s2 / 2))
  let w1 = level * floor(s2 / 2)
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vs0 dc = $&w0
  alter vs1 dc = $&w1
  set name = "$&tail$&s2"

  * COARSE THEN FINE
  dc vtrip -0.04 0.04 0.001
  meas dc coarse when v(out)=v(half)
  let lo = coarse - 0.0015
  let hi = coarse + 0.0015
  dc vtrip $&lo $&hi 0.00005
  meas dc fine when v(out)=v(half)
  let fine_mv = fine * 1000
  echo "trip_mv_$name = $&fine_mv"
  if fine_mv > $highest
    set highest = "$&fine_mv"
  end
  if fine_mv < $lowest
    set lowest = "$&fine_mv"
  end
  if $code = 18
    set midpoint = "$&fine_mv"
  end
  let code = $code + 1
  set code = "$&code"
end

let above = $highest - $midpoint
let below = $midpoint - $lowest
let trip_shift_mv = above
if below > above
  let trip_shift_mv = below
end
echo "trip_shift_mv = $&trip_shift_mv"
.endc
.end
