* short_startup: enable with the output shorted through 0.1 Ohm
.include benches/harness.spice

*--- timing
.param t_enable=1u t_stop=14u span=2u
.csparam t_enable={t_enable} t_stop={t_stop} span={span}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  {vdd}
ven      en_source   0  pwl(0 0 {t_enable} 0 {t_enable+1n} {vlogic})
vsel     sel_source  0  {high_range*vlogic}

*--- short, present from the start
vshort   ctl  0  1
s1       vout 0 ctl 0 sw1
.model sw1 sw(vt=0.5 vh=0.1 ron=0.1 roff=1e12)

.control
save vout vpump i(vsupply) xdut.ready
tran 1n $&t_stop 0 10n
set wr_singlescale
set wr_vecnames
wrdata short_startup.dat v(vout) v(vpump) v(xdut.ready) i(vsupply)
echo "enable $&t_enable" > short_startup.txt
echo "stop $&t_stop" >> short_startup.txt
echo "span $&span" >> short_startup.txt
.endc
.end
