* regulate: output error at 25 mA in both ranges
.include benches/harness.spice

*--- timing
.param t_enable=0.5u t_load=3u t_low=14u t_high=24u span=1u
.csparam t_low={t_low} t_high={t_high} span={span}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  {vdd}
ven      en_source   0  pwl(0 0 {t_enable} 0 {t_enable+1n} {vlogic})
vsel     sel_source  0  pwl(0 0 {t_low} 0 {t_low+1n} {vlogic})
iload    vout        0  pwl(0 0 {t_load} 0 {t_load+1u} 25m)

.control
save vout
tran 1n $&t_high
set wr_singlescale
set wr_vecnames
wrdata regulate.dat v(vout)
echo "stop_low $&t_low" > regulate.txt
echo "stop_high $&t_high" >> regulate.txt
echo "span $&span" >> regulate.txt
.endc
.end
