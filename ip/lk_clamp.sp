.subckt lk_clamp o1 o2 cs vss

* LOW CLAMP
* A follower from cs with its gate on o2. While o1 is below stage two's
* switching point o2 is high, the follower lifts o1 until stage two takes its
* current back, so o1 rests at stage two's own switching point at every code.
* Its current comes from the tail, so the supply current does not change.
XMLOW cs o2 o1 vss sg13_hv_nmos w=1u l=0.45u ng=1

* HIGH CLAMP
* A diode from o1 into o2. Once stage two has pulled o2 down it carries the
* first stage's excess current, so o1 rests just above the switching point.
* Both devices are off at the trip point, where o2 sits above o1 - Vt.
XMHIGH o1 o1 o2 vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends lk_clamp
