* dropout: input less output at 50 mA, 1.5 V range
.include benches/harness.spice

*--- timing
* VIN falls at 10 mV/us, slow against the loop and the pump.
.param t_enable=0.5u t_load=3u t_ramp=12u t_stop=42u span=1u
.csparam t_ramp={t_ramp} t_stop={t_stop} span={span}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  pwl(0 1.8 {t_ramp} 1.8 {t_stop} 1.5)
ven      en_source   0  pwl(0 0 {t_enable} 0 {t_enable+1n} {vlogic})
vsel     sel_source  0  {vlogic}
iload    vout        0  pwl(0 0 {t_load} 0 {t_load+1u} 50m)

.control
save vout vin
tran 1n $&t_stop
set wr_singlescale
set wr_vecnames
wrdata dropout.dat v(vin) v(vout)
echo "reference $&t_ramp" > dropout.txt
echo "ramp $&t_ramp" >> dropout.txt
echo "span $&span" >> dropout.txt
.endc
.end
