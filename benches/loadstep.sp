* loadstep: undershoot for a 10 to 50 mA step
.include benches/harness.spice
.include benches/relaxed_steps.spice
.include benches/preset.spice
.param preset_vin={vdd}

*--- timing
* The row reads the 1.5 V range; make loadsteps runs both.
.param t_load=0.5u t_step=4u t_stop=8u span=1u high_range=1
.csparam t_step={t_step} t_stop={t_stop} span={span} high_range={high_range}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  {vdd}
ven      en_source   0  {vlogic}
vsel     sel_source  0  {high_range*vlogic}
iload    vout        0  pwl(0 0 {t_load} 0 {t_load+1u} 10m {t_step} 10m {t_step+1u} 50m)

.control
save vout
tran 1n $&t_stop 0 10n
set wr_singlescale
set wr_vecnames
wrdata loadstep.dat v(vout)
echo "step $&t_step" > loadstep.txt
echo "stop $&t_stop" >> loadstep.txt
echo "span $&span" >> loadstep.txt
echo "high $&high_range" >> loadstep.txt
.endc
.end
