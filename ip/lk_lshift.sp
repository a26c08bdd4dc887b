.subckt lk_lshift in out vddd vdd vss

* INPUT INVERTER (VDDD)
* thin oxide, never sees more than VDDD
XMIN inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* twice the NMOS width for a centred trip point
XMIP inb in vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1

* PULL-DOWNS
* 2 um gives 69 uA at VGS 1.08 V when slow and cold, 6.6 times the PMOS
* below, and at ss, -40 C, VDD 3.6 V the shifter still switches at VDDD 0.85 V
XMNL outb in vss vss sg13_hv_nmos w=2u l=0.45u ng=1
* same as the left side
XMNR latch inb vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* CROSS-COUPLED PMOS
* L 4 um, 10 uA at 3.6 V of gate drive, so a 1.08 V pull-down still wins
XMPL outb latch vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1
* same as the left side
XMPR latch outb vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1

* LEAKER
* With VDDD at 0 V both pull-downs are off and a plain latch could keep either
* state. This chain lifts outb against nothing but the left pull-down's
* leakage. The clamp below then pulls latch low and the left PMOS takes outb
* to VDD, so out is low. With VDDD up the chain only loads the left pull-down
* while in is high, and the diode keeps that current to 28 nA at typical and
* 95 nA at most (sf, -40 C, VDD 3.6 V, VDDD 1.08 V).
* diode, takes one threshold of the VDD - VDDD headroom
XMLD leak_mid leak_mid vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
* gate on VDDD, full drive while VDDD is 0 V and less while it is up
XMLG outb vddd leak_mid vdd sg13_hv_pmos w=0.3u l=10u ng=1

* POWER-UP STEERING
* MIM cap, 3 x 3 um, 14 fF. It lifts outb with a fast VDD ramp that the
* leaker cannot follow, so the latch resolves with outb high.
XCSTEER vdd outb cap_cmim w=3u l=3u

* CLAMP
* holds latch low whenever outb is high, which defines out while VDDD is 0 V,
* and lets go as outb falls, so it only delays the rising edge
XMNC latch outb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* OUTPUT BUFFER
* The buffer reads latch, not outb. In a slow VDD ramp below the thresholds the
* wide pull-downs' leakage holds both latch nodes near 0 V, and two stages from
* latch then keep out low.
* first stage, light load on latch
XMBN out_b latch vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* twice the NMOS width
XMBP out_b latch vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
* output stage, drives a DAC switch or a select inverter
XMON out out_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* twice the NMOS width for similar edges
XMOP out out_b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
* MIM cap, 4 x 4 um, 24 fF. In a fast VDD ramp out is a capacitive divider,
* and its PMOS junction and the load's PMOS gates would pull it towards VDD.
XCHOLD out vss cap_cmim w=4u l=4u

* WIRE LOAD
* inverter to the right pull-down, 5 um
XCINB inb vss cparasitic c=2.5f
* latch side with the leaker and the steering cap, 10 um
XCOUTB outb vss cparasitic c=3f
* latch side read by the buffer, 10 um
XCLATCH latch vss cparasitic c=3f
* between the buffer stages, 3 um
XCOUTBUF out_b vss cparasitic c=2.3f
* between the leaker devices, 3 um
XCLEAK leak_mid vss cparasitic c=2.3f
.ends lk_lshift
