.subckt lk_thresh dio ibias t0 t1 t2 n0 n1 n2 n3 n4 sel_thr test vdd vss

* Moves the trip point by V_n = (n - 4) I_u R. A replica of the input pair at
* 1/16 of the tail current, at the pair's current density, sees V_n between
* its gates; its output current, 16 times over, leaves dio. The pair then
* balances only at V_n, whatever the tail code, since the replica's current
* follows the tail's and both pairs share one tanh. I_u R sets the step: the
* 1 uA unit's reference current over 32 into a polysilicon resistor, read as
* gc through the test pin. The input pins carry no current of it.

* CODE INVERTERS
* minimum hv inverters: they only hold the leg switches
XIT0N tb0 t0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIT0P tb0 t0 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIT1N tb1 t1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIT1P tb1 t1 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIT2N tb2 t2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIT2P tb2 t2 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIN0N nb0 n0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIN0P nb0 n0 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIN1N nb1 n1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIN1P nb1 n1 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIN2N nb2 n2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIN2P nb2 n2 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIN3N nb3 n3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIN3P nb3 n3 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIN4N nb4 n4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIN4P nb4 n4 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

* REPLICA TAIL, 1/16 OF THE TAIL DAC
* unit 1u/8u on the 2u/4u unit's gate line: 0.25 uA. Base 1 unit, legs 1, 2
* and 4, so the replica carries (1 + t) 0.25 uA = I1 / 16 at every tail code.
* A 1 um switch drops under 1 mV at 1 uA.
XRSB rsb vss vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XRS0 rs0 tb0 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XRS1 rs1 tb1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XRS2 rs2 tb2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
* keepers: an off leg's source follows the gate line, as in the tail DAC
XRK0 rs0 t0 ibias vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XRK1 rs1 t1 ibias vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XRK2 rs2 t2 ibias vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XRUB csr ibias rsb vdd sg13_hv_pmos w=1u l=8u ng=1
XRU0 csr ibias rs0 vdd sg13_hv_pmos w=1u l=8u ng=1
XRU1 csr ibias rs1 vdd sg13_hv_pmos w=2u l=8u ng=2
XRU2 csr ibias rs2 vdd sg13_hv_pmos w=4u l=8u ng=4

* REPLICA PAIR
* W/L 2.5 at I1 / 32 a side: the input pair's density (W/L 40 at I1 / 2), so
* both sit at one inversion level and share one tanh. L 8 um gives 160 um^2
* a side, so its offset, which adds to the die's own, stays near 1 mV.
* Bodies on vdd, as the input pair's.
XRPC x gc csr vdd sg13_hv_pmos w=20u l=8u ng=2
XRPD dr gd csr vdd sg13_hv_pmos w=20u l=8u ng=2

* REPLICA MIRROR
* W/L 0.31, the input pair's mirror (W/L 5 at I1 / 2) at the same density
XRND dr dr vss vss sg13_hv_nmos w=2.5u l=8u ng=1
XRNC x dr vss vss sg13_hv_nmos w=2.5u l=8u ng=1

* CLASS-AB OUTPUT
* x carries I_C - I_D of either sign. Current into x leaves through the diode
* NP, current out of x comes through the common gate MC from the diode PN.
* Their gates sit one translinear loop apart (NB, MB at I_q), so
* I(NP) I(MC) = I_q^2: both at I_q when the replica balances, and the side
* that carries the difference takes it all.
XNP x x vss vss sg13_hv_nmos w=1u l=2u ng=1
XMC pn vb x vss sg13_hv_nmos w=1u l=2u ng=1
XPN pn pn vdd vdd sg13_hv_pmos w=1u l=2u ng=1
* I_q: 0.5u/32u on the gate line, 31 nA
XQ vb ibias vdd vdd sg13_hv_pmos w=0.5u l=32u ng=1
XMB vb vb vm vss sg13_hv_nmos w=1u l=2u ng=1
XNB vm vm vss vss sg13_hv_nmos w=1u l=2u ng=1

* OUTPUT TO DIO, 16 TIMES
* 16 fingers of the diodes' 1u/2u. At reset both carry 16 I_q and cancel.
XNS dio x vss vss sg13_hv_nmos w=16u l=2u ng=16
XPS dio pn vdd vdd sg13_hv_pmos w=16u l=2u ng=16

* STEP REFERENCE
* I_u = 31 nA: 0.5u/32u on the gate line, 1/32 of the 1 uA unit. gc takes
* 4 units for the reset code, gd takes n units through binary legs.
XGC4 gc ibias vdd vdd sg13_hv_pmos w=2u l=32u ng=4
XSN0 sn0 nb0 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XSN1 sn1 nb1 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XSN2 sn2 nb2 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XSN3 sn3 nb3 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XSN4 sn4 nb4 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN0 sn0 n0 ibias vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN1 sn1 n1 ibias vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN2 sn2 n2 ibias vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN3 sn3 n3 ibias vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN4 sn4 n4 ibias vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XGD0 gd ibias sn0 vdd sg13_hv_pmos w=0.5u l=32u ng=1
XGD1 gd ibias sn1 vdd sg13_hv_pmos w=1u l=32u ng=2
XGD2 gd ibias sn2 vdd sg13_hv_pmos w=2u l=32u ng=4
XGD3 gd ibias sn3 vdd sg13_hv_pmos w=4u l=32u ng=8
XGD4 gd ibias sn4 vdd sg13_hv_pmos w=8u l=32u ng=16
* 40 kOhm of rppd each (260 ohm/sq, 154 squares), so I_u R = 1.25 mV
XRC gc vss vss rppd w=0.5u l=76u
XRD gd vss vss rppd w=0.5u l=76u

* SIGNATURE SWITCH
* gc sits near 5 mV, where an NMOS passes it fully
XMT test sel_thr gc vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends lk_thresh
