.subckt lk_thresh dio ibias t0 t1 t2 n0 n1 n2 n3 n4 sel_thr test vdd vss

* Moves the trip point by V_n = (n - 4) I_u R. Two replicas of the input pair,
* each at 1/16 of the tail current and at the pair's current density, turn a
* gate voltage into a current that, 16 times over, meets the pair's mirror at
* dio: replica A sees n I_u R and pulls from dio, replica B sees a fixed
* 4 I_u R and pushes into dio. The pair then balances where its input equals
* the difference, (n - 4) I_u R, at every tail code and temperature, since
* each replica's current follows the tail's and all share one tanh. Both
* replicas work on one side of zero, so each output is a plain diode mirror.
* I_u R, the 1 uA unit's current over 32 into a polysilicon resistor, is read
* as gf through the test pin. The input pins carry no current of it.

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

* GATE LINE OF ITS OWN
* The leaf's 35 long units (near 700 um^2 of gate) and its keepers hang on ibt,
* not on ibias: on ibias their charge at a code edge collapsed ngspice's time
* step in the held-out sweeps and a cold trip sweep lost its operating point
* (docs/design-notes.md, "The leaf's own gate line"). Two 2u/4u units from
* ibias, 2 uA, into an NMOS mirror and back into a PMOS diode of the same W/L
* as the unit: ibt sits at ibias's Vsg, so every unit keeps its current.
* 4u/4u throughout for a ratio error near 1 %; 2 uA for a gate line that
* follows a code edge within the tester's settling time
XLU lu ibias vdd vdd sg13_hv_pmos w=4u l=4u ng=2
XLND lu lu vss vss sg13_hv_nmos w=4u l=4u ng=2
XLNM ibt lu vss vss sg13_hv_nmos w=4u l=4u ng=2
XLD ibt ibt vdd vdd sg13_hv_pmos w=4u l=4u ng=2

* REPLICA TAILS, 1/16 OF THE TAIL DAC EACH
* unit 1u/8u on the 2u/4u unit's gate line: 0.25 uA. Base 1 unit, legs 1, 2
* and 4, so each replica carries (1 + t) 0.25 uA = I1 / 16 at every tail
* code. A 1 um switch drops under 1 mV at 1 uA; both tails share the switches.
XRSB rsb vss vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XRS0 rs0 tb0 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XRS1 rs1 tb1 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XRS2 rs2 tb2 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
* keepers: an off leg's source follows the gate line, as in the tail DAC
XRK0 rs0 t0 ibt vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XRK1 rs1 t1 ibt vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XRK2 rs2 t2 ibt vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XAUB csa ibt rsb vdd sg13_hv_pmos w=1u l=8u ng=1
XAU0 csa ibt rs0 vdd sg13_hv_pmos w=1u l=8u ng=1
XAU1 csa ibt rs1 vdd sg13_hv_pmos w=2u l=8u ng=2
XAU2 csa ibt rs2 vdd sg13_hv_pmos w=4u l=8u ng=4
XBUB csb ibt rsb vdd sg13_hv_pmos w=1u l=8u ng=1
XBU0 csb ibt rs0 vdd sg13_hv_pmos w=1u l=8u ng=1
XBU1 csb ibt rs1 vdd sg13_hv_pmos w=2u l=8u ng=2
XBU2 csb ibt rs2 vdd sg13_hv_pmos w=4u l=8u ng=4

* REPLICA PAIRS
* W/L 2.5 at I1 / 32 a side: the input pair's density (W/L 40 at I1 / 2), so
* all sit at one inversion level and share one tanh. L 16 um gives 640 um^2
* a side, so a replica's offset, which adds to the die's own, stays under
* 0.5 mV. Bodies on vdd, as the input pair's. The reference side's gate is
* on vss, where the pair's gates sit at vcm 0.
XAPC xa vss csa vdd sg13_hv_pmos w=40u l=16u ng=4
XAPD da gd csa vdd sg13_hv_pmos w=40u l=16u ng=4
XBPC xb vss csb vdd sg13_hv_pmos w=40u l=16u ng=4
XBPD db gf csb vdd sg13_hv_pmos w=40u l=16u ng=4

* REPLICA MIRRORS
* W/L 0.31, the input pair's mirror (W/L 5 at I1 / 2) at the same density;
* 80 um^2 a device for an offset under 1 mV
XAND da da vss vss sg13_hv_nmos w=5u l=16u ng=1
XANC xa da vss vss sg13_hv_nmos w=5u l=16u ng=1
XBND db db vss vss sg13_hv_nmos w=5u l=16u ng=1
XBNC xb db vss vss sg13_hv_nmos w=5u l=16u ng=1

* OUTPUTS, 16 TIMES
* Each replica's difference current I_C - I_D, positive above a few tenths
* of a millivolt, goes into an NMOS diode. Replica A's, 16 times over, pulls
* from dio; replica B's, 16 times over, is pushed into dio through a PMOS
* mirror. At reset the two are equal, I1 tanh(5 mV / 2 n U_T), so dio, its
* signature and its recovery from a large input see no net current of the
* leaf; only codes above 4 leave a net pull.
* 1u/2u a unit: at the reset code the diodes carry 10 to 40 nA at the low
* tail codes, and the tester steps the tail code in a transient; at 4u/8u the
* gate line took microseconds to follow. The ratio's mismatch spreads the top
* code's step by about 2 mV (sigma; docs/design-notes.md)
XNPA xa xa vss vss sg13_hv_nmos w=1u l=2u ng=1
XNSA dio xa vss vss sg13_hv_nmos w=16u l=2u ng=16
XNPB xb xb vss vss sg13_hv_nmos w=1u l=2u ng=1
* 16 times into a PMOS diode, then 1:1 into dio: the PMOS pair runs at the
* full 0.3 to 2.4 uA, where its gate node is well defined (at 1/16 of it,
* ngspice's gmin stepping lost cold operating points). 32u/8u: its mismatch is
* a fixed offset at every code, which the V_0 read takes out
XNMB pb xb vss vss sg13_hv_nmos w=16u l=2u ng=16
XPPB pb pb vdd vdd sg13_hv_pmos w=32u l=8u ng=16
XPSB dio pb vdd vdd sg13_hv_pmos w=32u l=8u ng=16

* STEP REFERENCE
* I_u = 31 nA: 0.5u/32u on the gate line, 1/32 of the 1 uA unit. gf takes
* 4 units, gd takes n units from a binary current-steering DAC: every unit
* always runs and its switch pair sends it to gd or to vss, so the gate line's
* load does not follow n. (Source switches with keepers, as in the tail DAC,
* left the first Newton step of an operating point in NaN here:
* docs/design-notes.md, "The threshold leaf's operating points".)
XGF4 gf ibt vdd vdd sg13_hv_pmos w=2u l=32u ng=4
XGD0 un0 ibt vdd vdd sg13_hv_pmos w=0.5u l=32u ng=1
XGD1 un1 ibt vdd vdd sg13_hv_pmos w=1u l=32u ng=2
XGD2 un2 ibt vdd vdd sg13_hv_pmos w=2u l=32u ng=4
XGD3 un3 ibt vdd vdd sg13_hv_pmos w=4u l=32u ng=8
XGD4 un4 ibt vdd vdd sg13_hv_pmos w=8u l=32u ng=16
* steering pairs, minimum: at most 0.5 uA, so each drops well under 1 mV
XSN0 un0 nb0 gd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XSN1 un1 nb1 gd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XSN2 un2 nb2 gd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XSN3 un3 nb3 gd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XSN4 un4 nb4 gd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN0 un0 n0 vss vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN1 un1 n1 vss vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN2 un2 n2 vss vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN3 un3 n3 vss vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN4 un4 n4 vss vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
* 40 kOhm of rppd each (260 ohm/sq, 152 squares), so I_u R = 1.25 mV
XRF gf vss vss rppd w=1u l=152u
XRD gd vss vss rppd w=1u l=152u

* SIGNATURE SWITCH
* gf sits near 5 mV, where an NMOS passes it fully
XMT test sel_thr gf vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends lk_thresh
