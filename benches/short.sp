* short: output shorted through 0.1 Ohm for 10 us at 25 mA, then released
.include benches/harness.spice
.include benches/preset.spice
.param preset_vin={vdd}

*--- timing
.param t_short=2u t_release=12u t_stop=18u span=1u
.csparam t_short={t_short} t_release={t_release} t_stop={t_stop} span={span}
.csparam high_range={high_range}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  {vdd}
ven      en_source   0  {vlogic}
vsel     sel_source  0  {high_range*vlogic}
iload    vout        0  25m

*--- short
vshort   ctl  0  pwl(0 0 {t_short} 0 {t_short+1n} 1 {t_release} 1 {t_release+1n} 0)
s1       vout 0 ctl 0 sw1
.model sw1 sw(vt=0.5 vh=0.1 ron=0.1 roff=1e12)

.control
save vout vpump xdut.xamp.g2 i(vsupply)
tran 1n $&t_stop 0 10n
set wr_singlescale
set wr_vecnames
wrdata short.dat v(vout) v(vpump) v(xdut.xamp.g2) i(vsupply)
echo "short $&t_short" > short.txt
echo "release $&t_release" >> short.txt
echo "stop $&t_stop" >> short.txt
echo "span $&span" >> short.txt
echo "high_range $&high_range" >> short.txt
.endc
.end
