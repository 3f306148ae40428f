* regulate: output error at 25 mA in both ranges
.include benches/harness.spice
.include benches/relaxed_steps.spice
.include benches/preset.spice
.param preset_vin={vdd}

*--- timing
.param t_load=0.5u t_low=5u t_high=9u span=1u
.csparam t_low={t_low} t_high={t_high} span={span}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  {vdd}
ven      en_source   0  {vlogic}
vsel     sel_source  0  pwl(0 0 {t_low} 0 {t_low+1n} {vlogic})
iload    vout        0  pwl(0 0 {t_load} 0 {t_load+1u} 25m)

.control
save vout
tran 1n $&t_high 0 10n
set wr_singlescale
set wr_vecnames
wrdata regulate.dat v(vout)
echo "stop_low $&t_low" > regulate.txt
echo "stop_high $&t_high" >> regulate.txt
echo "span $&span" >> regulate.txt
.endc
.end
