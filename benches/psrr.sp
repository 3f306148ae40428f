* psrr: supply rejection at 25 mA, clock held, a linearized estimate
.include benches/harness.spice

*--- sources
.param clock_rest=0 clock_other={vlogic} sense_ac=0
.param t_enable=0.2u t_load=3u
.param vin_step=0 t_step=8u
vsupply  vin_source  0  dc {vdd} ac 1 pwl(0 {vdd-vin_step} {t_step} {vdd-vin_step} {t_step+0.2u} {vdd+vin_step})
ven      en_source   0  dc {vlogic} pwl(0 0 {t_enable} 0 {t_enable+1n} {vlogic})
vsel     sel_source  0  {high_range*vlogic}
iload    vout        0  dc 25m pwl(0 0 {t_load} 0 {t_load+1u} 25m)

*--- running pump's VPUMP/VIN on the held rail
* The held pump leaves VPUMP following VIN only by CF/(CF + CR), while
* the running pump makes it follow about 2 VIN well past 10 kHz. The
* ratio is measured below with the clock running, by a DC step of VIN,
* and drives VPUMP during the AC; the series resistor is the hold's, so
* the 1 F coupling is open during the transients.
.param pump_drive=0
vdrive   drive_source 0  dc 0 ac {pump_drive}
rdrive   drive_source drive_node  {hold_r}
cdrive   drive_node   vpump       1

*--- VPUMP/VIN from the running pump
* Windows of 20 whole clock cycles: before the step, and the last two
* microseconds after it, which the post-processing checks for settling.
.csparam t_step={t_step} held_cycles={clock_cycles}
.control
let cycles_held = held_cycles
alterparam vin_step = 30m
alterparam clock_cycles = 0
reset
save vin vpump
tran 1n 12.2u
meas tran step_vin_low   avg v(vin)   from=7u     to=8u
meas tran step_vpump_low avg v(vpump) from=7u     to=8u
meas tran step_vin_high  avg v(vin)   from=11.2u  to=12.2u
meas tran step_vpump_mid avg v(vpump) from=10.2u  to=11.2u
meas tran step_vpump_high avg v(vpump) from=11.2u to=12.2u
let pump_gain = (step_vpump_high - step_vpump_low)/(step_vin_high - step_vin_low)
echo "vin_low $&step_vin_low" > pump_gain.txt
echo "vin_high $&step_vin_high" >> pump_gain.txt
echo "vpump_low $&step_vpump_low" >> pump_gain.txt
echo "vpump_mid $&step_vpump_mid" >> pump_gain.txt
echo "vpump_high $&step_vpump_high" >> pump_gain.txt
alterparam pump_drive = $&pump_gain
alterparam vin_step = 0
alterparam clock_cycles = $&cycles_held
destroy all
.endc

.include benches/held_clock.spice
.end
