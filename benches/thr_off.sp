thr_off: the threshold leaf alone at its reset (thr_en low, code 10), its current from VDD and from ibias, and what it draws from o1 and dio
.param vdd=3.3 vddd=1.2
.csparam supply={vdd}
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/lk_lshift.sp
.include ../ip/lk_thresh.sp

* SUPPLIES
* the leaf has its own VDD feed, so its current is read alone; the bias
* diode and the code levels below have feeds of their own
VLEAF vdd 0 {vdd}
VBIASSUP vdd_bias 0 {vdd}
VCODESUP vdd_code 0 {vdd}
VLOGIC vddd 0 {vddd}

* BIAS
* 5 uA into a PMOS diode as the tail DAC's, so ibias sits at its Vsg below
* VDD; VIB reads what the leaf takes from the ibias line
XBD ibias_line ibias_line vdd_bias vdd_bias sg13_hv_pmos w=10u l=4u ng=5
IBIAS ibias_line 0 5u
VIB ibias_line ibias 0

* TAIL CODE 4 (the reset), at VDD levels from their own feed: t2 high
RT0 t0 0 1k
RT1 t1 0 1k
RT2 t2 vdd_code 1k

* THRESHOLD CODE 10 AND THE ENABLE LOW (register outputs at VDDD, 1 kOhm)
RN0 n0 0 1k
RN1 n1 vddd 1k
RN2 n2 0 1k
RN3 n3 vddd 1k
RN4 n4 0 1k
RN5 n5 0 1k
REN thr_en 0 1k

* o1 AND dio HELD NEAR THEIR RESTING LEVELS, each through its own meter
VO1 o1_held 0 0.8
VO1M o1_held o1 0
VDIO dio_held 0 0.8
VDIOM dio_held dio 0

XLEAF o1 dio ibias t0 t1 t2 n0 n1 n2 n3 n4 n5 thr_en vddd vdd 0 lk_thresh

.control
set num_threads=1
op
* VLEAF sources the leaf's VDD current (its branch current is negative);
* VIB carries ibias_line to the leaf's pin
let from_vdd = abs(i(vleaf))
let from_ibias = abs(i(vib))
let thr_off_current_na = (from_vdd + from_ibias)*1e9
let thr_off_vdd_na = from_vdd*1e9
let thr_off_ibias_na = from_ibias*1e9
let thr_off_node_na = (abs(i(vo1m)) + abs(i(vdiom)))*1e9
echo "thr_off_current_na = $&thr_off_current_na"
echo "thr_off_vdd_na = $&thr_off_vdd_na"
echo "thr_off_ibias_na = $&thr_off_ibias_na"
echo "thr_off_node_na = $&thr_off_node_na"
.endc
.end
