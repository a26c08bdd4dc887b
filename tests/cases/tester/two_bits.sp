* two code bits, each through a latch-like shifter into a DAC leg; one net driven from both
.subckt shift in out vdd vss
XN1 inb in vss vss sg13_hv_nmos w=1u l=1u
XP1 inb in vdd vdd sg13_hv_pmos w=1u l=1u
XN2 out inb vss vss sg13_hv_nmos w=1u l=1u
XP2 out inb vdd vdd sg13_hv_pmos w=1u l=1u
XR1 mid mid vdd vdd sg13_hv_pmos w=1u l=1u
.ends shift
.subckt dac bias o a b vdd vss
XSA sa a vdd vdd sg13_hv_pmos w=1u l=1u  $ leg switch of bit a
XUA o bias sa vdd sg13_hv_pmos w=1u l=1u
XSB sb b vdd vdd sg13_hv_pmos w=1u l=1u
XUB o bias sb vdd sg13_hv_pmos w=1u l=1u
XBOTH both a x vdd sg13_hv_pmos w=1u l=1u
XBOTH2 both b x vdd sg13_hv_pmos w=1u l=1u
.ends dac
.subckt top a b bias o vdd vss
XSA a ah vdd vss shift
XSB b bh vdd vss shift
XD bias o ah bh vdd vss dac
.ends top
Va as 0 1.2
Ra as a 1k
Vb bs 0 0
Rb bs b 1k
Vdd vdd 0 3.3
Xdut a b bias o vdd 0 top
