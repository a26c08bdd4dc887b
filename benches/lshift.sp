lshift: lk_lshift delay (input 50 % to output 50 %), settled levels and VDD current into a select inverter; lk_testmux error reading cs and dio stand-ins (100 kOhm) into the 10 MOhm || 20 pF meter, and the capacitance it hangs on them
.param vdd=3.3 vddd=1.2
.csparam supply={vdd}
.csparam logic_supply={vddd}
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../ip/lk_lshift.sp
.include ../ip/lk_testmux.sp

* SUPPLIES
* the shifter under test has its own VDD feed, so its current is read alone
VSUPPLY vdd_source 0 {vdd}
RSUPPLY vdd_source vdd 10
VSUPPLYA vdd_source_a 0 {vdd}
RSUPPLYA vdd_source_a vdd_a 10
VLOGIC vddd_source 0 {vddd}
RLOGIC vddd_source vddd 10
VGROUND vss 0 0

* LOGIC INPUTS (trim register outputs, 1 kOhm, 1 ns edges)
VINA in_a_source 0 PWL(0 0 100n 0 101n {vddd} 600n {vddd} 601n 0)
RINA in_a_source in_a 1k
VSELDIO sel_dio_source 0 PWL(0 0 2u 0 2.001u {vddd} 42u {vddd} 42.001u 0)
RSELDIO sel_dio_source sel_dio_in 1k
VSELCS sel_cs_source 0 PWL(0 0 43u 0 43.001u {vddd} 83u {vddd} 83.001u 0)
RSELCS sel_cs_source sel_cs_in 1k

* SHIFTER UNDER TEST AND ITS LOAD (a test mux select inverter)
XSHIFTA in_a out_a vddd vdd_a vss lk_lshift
XLOADN load_a out_a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XLOADP load_a out_a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XCLOAD load_a vss cparasitic c=3f
* code line to the DAC switches, 60 um
XCOUT out_a vss cparasitic c=8f

* TEST MUX AND ITS TWO SHIFTERS
XSHIFTCS sel_cs_in sel_cs vddd vdd vss lk_lshift
XSHIFTDIO sel_dio_in sel_dio vddd vdd vss lk_lshift
XMUX cs dio test sel_cs sel_dio vdd vss lk_testmux

* cs and dio stand-ins, 100 kOhm
VCS cs_source 0 1.6 AC 1
RCS cs_source cs 100k
VDIO dio_source 0 0.8 AC 1
RDIO dio_source dio 100k

* meter
RMETER test vss 10meg
CMETER test vss 20p

.control
set num_threads=1
option reltol=1e-4 method=gear

* SHIFTER EDGES (first 2 us, both selects low)
save in_a out_a test vsupplya#branch
tran 0.1n 2u

let input_half = logic_supply/2
let output_half = supply/2
let lshift_rise_s = -1
let lshift_fall_s = -1
meas tran lshift_rise_s trig v(in_a) val=$&input_half rise=1 targ v(out_a) val=$&output_half rise=1
meas tran lshift_fall_s trig v(in_a) val=$&input_half fall=1 targ v(out_a) val=$&output_half fall=1
if lshift_rise_s > 0
  let lshift_rise_ns = lshift_rise_s*1e9
  echo "lshift_rise_ns = $&lshift_rise_ns"
end
if lshift_fall_s > 0
  let lshift_fall_ns = lshift_fall_s*1e9
  echo "lshift_fall_ns = $&lshift_fall_ns"
end

* settled levels: high before the fall, low at the end
let high_level = -1
let low_level = -1
meas tran high_level avg v(out_a) from=500n to=590n
meas tran low_level avg v(out_a) from=1.8u to=1.99u
if high_level > -1
  let lshift_high_frac = high_level/supply
  echo "lshift_high_v = $&high_level"
  echo "lshift_high_frac = $&lshift_high_frac"
end
if low_level > -1
  let lshift_low_frac = low_level/supply
  echo "lshift_low_frac = $&lshift_low_frac"
end

* VDD current of the shifter under test, settled, in high and in low
let idd_high = 1
let idd_low = 1
meas tran idd_high avg vsupplya#branch from=500n to=590n
meas tran idd_low avg vsupplya#branch from=1.8u to=1.99u
if idd_high < 1
  let lshift_idd_high_na = -idd_high*1e9
  echo "lshift_idd_high_na = $&lshift_idd_high_na"
end
if idd_low < 1
  let lshift_idd_low_na = -idd_low*1e9
  echo "lshift_idd_low_na = $&lshift_idd_low_na"
end

* TEST with both selects low: off-state leakage into the meter
let isolated = -1
meas tran isolated avg v(test) from=1u to=2u
if isolated > -1
  let mux_isolated_mv = abs(isolated)*1e3
  echo "mux_isolated_mv = $&mux_isolated_mv"
end

* MUX READS (dio 2 to 42 us, cs 43 to 83 us, each settled over its last 5 us)
save test cs dio
tran 20n 84u
let dio_error = abs(v(test) - v(dio))
let cs_error = abs(v(test) - v(cs))
let dio_worst = -1
let cs_worst = -1
meas tran dio_worst max dio_error from=37u to=42u
meas tran cs_worst max cs_error from=78u to=83u
if dio_worst > -1
  if cs_worst > -1
    let mux_error_mv = cs_worst*1e3
    if dio_worst > cs_worst
      let mux_error_mv = dio_worst*1e3
    end
    echo "mux_error_mv = $&mux_error_mv"
  end
end

* CAPACITANCE THE MUX HANGS ON cs AND dio (AC at 1 MHz through the 100 kOhm, selects low)
save cs dio cs_source dio_source
ac lin 1 1meg 1meg
let mux_cs_cap_ff = -1
let mux_dio_cap_ff = -1
let cs_admittance = (v(cs_source) - v(cs))/(100e3*v(cs))
let dio_admittance = (v(dio_source) - v(dio))/(100e3*v(dio))
let mux_cs_cap_ff = imag(cs_admittance)/(2*pi*1e6)*1e15
let mux_dio_cap_ff = imag(dio_admittance)/(2*pi*1e6)*1e15
if mux_cs_cap_ff > 0
  echo "mux_cs_cap_ff = $&mux_cs_cap_ff"
end
if mux_dio_cap_ff > 0
  echo "mux_dio_cap_ff = $&mux_dio_cap_ff"
end
.endc
.end
