.subckt lk_thresh o1 dio ibias t0 t1 t2 n0 n1 n2 n3 n4 n5 thr_en vddd vdd vss

* Moves the trip point by V_n = (n - 10) I_u R, n = 0..63, I_u R = 0.75 mV.
* Two replicas of the input pair, each at 1/16 of the tail current and at the
* pair's current density, see the step reference gd = n I_u R against the
* fixed gr = 10 I_u R with their inputs swapped. Each one's difference current
* is one-signed (its mirror output rectifies): replica A carries
* (I1 / 16) f(V_n) for n > 10 and pushes it 16 times into o1, which raises
* the trip point; replica B carries (I1 / 16) f(-V_n) for n < 10 and pushes
* it 16 times into dio, which lowers it. f is the input pair's own transfer
* (one density, one temperature), so the main pair balances where its input
* is V_n at every tail code and temperature. Only pushes: a raised threshold
* never pulls from dio, so dio cannot starve at a large input.
* thr_en low (its reset): the gate line is cut from ibias, every current
* source is off and the outputs are cut from o1 and dio by switches, so the
* leaf draws no current and moves no node of the comparator.
* thr_en and n0-n5 come at VDDD, n gated by thr_en, and are shifted here, a
* shifter a bit.

* CODE GATES (VDDD)
* n_i AND thr_en, so that with thr_en low every code shifter's input is low:
* a shifter with its input high draws its leaker's 28 to 95 nA from VDD
* (ip/lk_lshift.sp), and code 10 has two bits high. NAND then inverter, thin
* oxide at VDDD, minimum length; series NMOS twice the inverter's width.
XGN0A ga0 n0 gm0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XGN0B gm0 thr_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGP0A ga0 n0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGP0B ga0 thr_en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGI0N ng0 ga0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XGI0P ng0 ga0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGN1A ga1 n1 gm1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XGN1B gm1 thr_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGP1A ga1 n1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGP1B ga1 thr_en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGI1N ng1 ga1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XGI1P ng1 ga1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGN2A ga2 n2 gm2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XGN2B gm2 thr_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGP2A ga2 n2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGP2B ga2 thr_en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGI2N ng2 ga2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XGI2P ng2 ga2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGN3A ga3 n3 gm3 vss sg13_lv_nmos w=1u l=0.13u ng=1
XGN3B gm3 thr_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGP3A ga3 n3 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGP3B ga3 thr_en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGI3N ng3 ga3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XGI3P ng3 ga3 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGN4A ga4 n4 gm4 vss sg13_lv_nmos w=1u l=0.13u ng=1
XGN4B gm4 thr_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGP4A ga4 n4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGP4B ga4 thr_en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGI4N ng4 ga4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XGI4P ng4 ga4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGN5A ga5 n5 gm5 vss sg13_lv_nmos w=1u l=0.13u ng=1
XGN5B gm5 thr_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGP5A ga5 n5 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGP5B ga5 thr_en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGI5N ng5 ga5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XGI5P ng5 ga5 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1

* LEVEL SHIFTERS
XLE thr_en en vddd vdd vss lk_lshift
XLN0 ng0 n0h vddd vdd vss lk_lshift
XLN1 ng1 n1h vddd vdd vss lk_lshift
XLN2 ng2 n2h vddd vdd vss lk_lshift
XLN3 ng3 n3h vddd vdd vss lk_lshift
XLN4 ng4 n4h vddd vdd vss lk_lshift
XLN5 ng5 n5h vddd vdd vss lk_lshift

* CODE AND ENABLE INVERTERS
* minimum hv inverters: they only hold switches
XIEN enb en vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIEP enb en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIT0N tb0 t0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIT0P tb0 t0 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIT1N tb1 t1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIT1P tb1 t1 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIT2N tb2 t2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIT2P tb2 t2 vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIN0N nb0 n0h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIN0P nb0 n0h vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIN1N nb1 n1h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIN1P nb1 n1h vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIN2N nb2 n2h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIN2P nb2 n2h vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIN3N nb3 n3h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIN3P nb3 n3h vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIN4N nb4 n4h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIN4P nb4 n4h vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XIN5N nb5 n5h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIN5P nb5 n5h vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

* GATE LINE OF ITS OWN
* ibias reaches the leaf only through a gate switch: off, ibias sees one small
* junction, and the 1 uA unit's gate is held at VDD. On, one 2u/4u unit (the
* tail DAC's, 1 uA) feeds an NMOS mirror that feeds a PMOS diode of the same
* W/L, so ibt sits at ibias's Vsg, and the leaf's long units load ibt, not
* ibias. 4u/4u NMOS for a ratio error near 1 %.
XSWG lg enb ibias vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XOFG lg en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XLU lu lg vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XLND lu lu vss vss sg13_hv_nmos w=4u l=4u ng=2
XLNM ibt lu vss vss sg13_hv_nmos w=4u l=4u ng=2
XLD ibt ibt vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* off: ibt at VDD turns every PMOS unit off; lu at 0 V
XOFT ibt en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XOFU lu enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* REPLICA TAILS, 1/16 OF THE TAIL DAC EACH
* unit 1u/8u on the 2u/4u unit's gate line: 0.25 uA. Base 1 unit, legs 1, 2
* and 4, so each replica carries (1 + t) 0.25 uA = I1 / 16 at every tail
* code. A 2 um switch drops under 1 mV at 1 uA; both tails share the switches.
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
* off: the replica tails at 0 V, so the replica pairs sit at Vsg = 0
XOFA csa enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XOFB csb enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* REPLICA PAIRS
* W/L 2.5 at I1 / 32 a side: the input pair's density (W/L 40 at I1 / 2), so
* all sit at one inversion level and share one transfer. L 16 um gives
* 640 um^2 a side, so a replica's offset, which shifts its zero, stays near
* 0.2 mV. Bodies on vdd, as the input pair's. The gates sit at 0 to 47 mV,
* where the pair's sit at vcm 0.
* A: the mirror output side sees gr, the diode side gd: it carries current
* out of xa for gd above gr, n > 10
XAPC xa gr csa vdd sg13_hv_pmos w=40u l=16u ng=4
XAPD da gd csa vdd sg13_hv_pmos w=40u l=16u ng=4
* B: the inputs swapped, for n < 10
XBPC xb gd csb vdd sg13_hv_pmos w=40u l=16u ng=4
XBPD db gr csb vdd sg13_hv_pmos w=40u l=16u ng=4

* REPLICA MIRRORS
* W/L 0.31, the input pair's mirror (W/L 5 at I1 / 2) at the same density;
* 80 um^2 a device for an offset near 0.5 mV
XAND da da vss vss sg13_hv_nmos w=5u l=16u ng=1
XANC xa da vss vss sg13_hv_nmos w=5u l=16u ng=1
XBND db db vss vss sg13_hv_nmos w=5u l=16u ng=1
XBNC xb db vss vss sg13_hv_nmos w=5u l=16u ng=1

* RECTIFIED OUTPUTS, 16 TIMES, PUSHED
* Each replica's difference current goes into an NMOS diode; below zero the
* mirror output leaves the diode dry, so the replica gives nothing. A 1:1
* NMOS copy feeds a PMOS diode, and a PMOS mirror of 16 units pushes it
* into o1 (A) or dio (B). The gain of 16 sits in the PMOS mirror, so the
* chain's own branch carries 1/16 of the push. 2u/8u units (16 um^2) run in
* moderate inversion at 0.1 to 1 uA for a ratio error near 2 %; a ratio
* error is a gain of the step, which the tester's two trip reads measure.
* A 16-unit PMOS at W/L 4 keeps 0.5 V of overdrive at 14 uA (tail code 7, top
* code), so o1 and dio stay far below its saturation limit.
XNPA xa xa vss vss sg13_hv_nmos w=2u l=8u ng=1
XNCA pa xa vss vss sg13_hv_nmos w=2u l=8u ng=1
XPPA pa pa vdd vdd sg13_hv_pmos w=2u l=8u ng=1
XPSA qa pa vdd vdd sg13_hv_pmos w=32u l=8u ng=16
XNPB xb xb vss vss sg13_hv_nmos w=2u l=8u ng=1
XNCB pb xb vss vss sg13_hv_nmos w=2u l=8u ng=1
XPPB pb pb vdd vdd sg13_hv_pmos w=2u l=8u ng=1
XPSB qb pb vdd vdd sg13_hv_pmos w=32u l=8u ng=16
* OUTPUT SWITCHES
* 0.5u NMOS at VDD of gate drive pass 14 uA with under 0.1 V; off, o1 and dio
* see one 0.5u junction each. Off, the PMOS mirrors' gates go to VDD and the
* switched nodes to 0 V, so no node floats.
XSWA o1 en qa vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XSWB dio en qb vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XOFPA pa en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XOFPB pb en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XOFQA qa enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XOFQB qb enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* STEP REFERENCE
* I_u = 31 nA: 0.5u/32u on the gate line, 1/32 of the 1 uA unit. gr takes
* 10 units, gd takes n units from a binary current-steering DAC: every unit
* always runs and its switch pair sends it to gd or to vss, so the gate line's
* load does not follow n. (Source switches with keepers left the first Newton
* step of an operating point in NaN: docs/design-notes.md, "The threshold
* leaf's operating points".)
XGR gr ibt vdd vdd sg13_hv_pmos w=5u l=32u ng=10
XGD0 un0 ibt vdd vdd sg13_hv_pmos w=0.5u l=32u ng=1
XGD1 un1 ibt vdd vdd sg13_hv_pmos w=1u l=32u ng=2
XGD2 un2 ibt vdd vdd sg13_hv_pmos w=2u l=32u ng=4
XGD3 un3 ibt vdd vdd sg13_hv_pmos w=4u l=32u ng=8
XGD4 un4 ibt vdd vdd sg13_hv_pmos w=8u l=32u ng=16
XGD5 un5 ibt vdd vdd sg13_hv_pmos w=16u l=32u ng=32
* steering pairs, minimum: at most 1 uA, so each drops well under 1 mV
XSN0 un0 nb0 gd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XSN1 un1 nb1 gd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XSN2 un2 nb2 gd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XSN3 un3 nb3 gd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XSN4 un4 nb4 gd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XSN5 un5 nb5 gd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN0 un0 n0h vss vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN1 un1 n1h vss vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN2 un2 n2h vss vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN3 un3 n3h vss vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN4 un4 n4h vss vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XKN5 un5 n5h vss vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
* rppd, 81 squares each, so I_u R = 0.75 mV: with 91 squares (24 kOhm at the
* sheet's 260 ohm/sq) the schematic read I_u R = 0.84 mV at tt, 27 C (its
* trip 44.75 mV at code 63). gr and gd match, and the two trip reads take out
* their spread against I_u
XRR gr vss vss rppd w=1u l=81u
XRD gd vss vss rppd w=1u l=81u

* WIRE LOADS
* code lines about 40 um from the shifters to the steering switches
XC1 n0h vss cparasitic c=6f
XC2 n1h vss cparasitic c=6f
XC3 n2h vss cparasitic c=6f
XC4 n3h vss cparasitic c=6f
XC5 n4h vss cparasitic c=6f
XC6 n5h vss cparasitic c=6f
XC7 en vss cparasitic c=8f
.ends lk_thresh
