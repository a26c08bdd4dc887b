powerup: VDD ramps 0 to vdd in 10 us while VDDD is held at 0 V for 1.5 ms (TEST settles, 7 meter time constants), then VDDD ramps up in 10 us, inputs low; two lk_lshift driving lk_testmux's selects, TEST into the 10 MOhm || 20 pF meter; shifter outputs, VDD current averaged over settled windows, TEST level
.param vdd=3.3 vddd=1.2
.csparam supply={vdd}
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../ip/lk_lshift.sp
.include ../ip/lk_testmux.sp

* SUPPLIES
VSUPPLY vdd_source 0 PWL(0 0 10u {vdd})
RSUPPLY vdd_source vdd 10
* VDDD off means its regulator holds it at 0 V through its output resistance
VLOGIC vddd_source 0 PWL(0 0 1.5m 0 1.51m {vddd})
RLOGIC vddd_source vddd 1k
VGROUND vss 0 0

* LOGIC INPUTS, LOW (trim register outputs, 1 kOhm)
VSELCS sel_cs_source 0 0
RSELCS sel_cs_source sel_cs_in 1k
VSELDIO sel_dio_source 0 0
RSELDIO sel_dio_source sel_dio_in 1k

* SHIFTERS AND TEST MUX
XSHIFTCS sel_cs_in sel_cs vddd vdd vss lk_lshift
XSHIFTDIO sel_dio_in sel_dio vddd vdd vss lk_lshift
XMUX cs dio test sel_cs sel_dio vdd vss lk_testmux

* cs and dio stand-ins, rising with VDD, 100 kOhm
VCS cs_source 0 PWL(0 0 10u 1.6)
RCS cs_source cs 100k
VDIO dio_source 0 PWL(0 0 10u 0.8)
RDIO dio_source dio 100k

* meter
RMETER test vss 10meg
CMETER test vss 20p

.control
set num_threads=1
option reltol=1e-4 method=gear
save sel_cs sel_dio test vddd vsupply#branch
tran 10n 1.6m 0 100n

* shifter outputs while only VDD is up
let cs_max = -1
let dio_max = -1
meas tran cs_max max sel_cs from=0 to=1.5m
meas tran dio_max max sel_dio from=0 to=1.5m
if cs_max > -1
  if dio_max > -1
    let powerup_out_max_frac = cs_max/supply
    if dio_max > cs_max
      let powerup_out_max_frac = dio_max/supply
    end
    echo "powerup_out_max_frac = $&powerup_out_max_frac"
  end
end

* VDD current, settled, with VDDD at 0 V and then up
let idd_off = 1
let idd_on = 1
meas tran idd_off avg vsupply#branch from=1.4m to=1.5m
meas tran idd_on avg vsupply#branch from=1.55m to=1.6m
if idd_off < 1
  let powerup_idd_na = -idd_off*1e9
  echo "powerup_idd_na = $&powerup_idd_na"
end
if idd_on < 1
  let powerup_idd_on_na = -idd_on*1e9
  echo "powerup_idd_on_na = $&powerup_idd_on_na"
end

* TEST with the mux off, largest over the whole run
let test_magnitude = abs(v(test))
let test_max = -1
meas tran test_max max test_magnitude from=0 to=1.6m
if test_max > -1
  let powerup_test_mv = test_max*1e3
  echo "powerup_test_mv = $&powerup_test_mv"
end
.endc
.end
