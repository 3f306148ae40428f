* dropout: input less output at 50 mA, 1.5 V range
.include benches/harness.spice
.include benches/relaxed_steps.spice
.include benches/preset.spice
.param preset_vin=1.8

*--- timing
* VIN falls at 50 mV/us to 1.65 V, where the regulator still has 150 mV
* in hand, and from there at 10 mV/us, slow against the loop and the pump,
* to 1.50 V. The slow ramp holds every dropout up to 165 mV, the limit and
* more; a larger one is read on the fast ramp and fails the row as well.
.param t_load=0.5u t_ramp=5u t_slow=8u t_stop=23u span=1u
.csparam t_ramp={t_ramp} t_slow={t_slow} t_stop={t_stop} span={span}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  pwl(0 1.8 {t_ramp} 1.8 {t_slow} 1.65 {t_stop} 1.50)
ven      en_source   0  {vlogic}
vsel     sel_source  0  {vlogic}
iload    vout        0  pwl(0 0 {t_load} 0 {t_load+1u} 50m)

.control
save vout vin
tran 1n $&t_stop 0 10n
set wr_singlescale
set wr_vecnames
wrdata dropout.dat v(vin) v(vout)
echo "reference $&t_ramp" > dropout.txt
echo "ramp $&t_ramp" >> dropout.txt
echo "span $&span" >> dropout.txt
.endc
.end
