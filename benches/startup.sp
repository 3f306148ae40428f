* startup: settling and overshoot from enable
.include benches/harness.spice
.include benches/relaxed_steps.spice

*--- timing
.param t_enable=1u t_stop=14u span=1u
.csparam t_enable={t_enable} t_stop={t_stop} span={span} high_range={high_range}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  {vdd}
ven      en_source   0  pwl(0 0 {t_enable} 0 {t_enable+1n} {vlogic})
vsel     sel_source  0  {high_range*vlogic}

*--- load
* full load is resistive: the regulator starts into it
.param r_load={loaded ? (1.2 + 0.3*high_range)/50m : 1e12}
rload    vout        0  {r_load}

.control
save vout vin vpump xdut.xpump.t1 xdut.xpump.t2 xdut.xpump.pwell xdut.xpump.nwell xdut.gate vref xdut.ready
tran 1n $&t_stop 0 10n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) v(vin) v(vpump) v(xdut.xpump.t1) v(xdut.xpump.t2) v(xdut.xpump.pwell) v(xdut.xpump.nwell) v(xdut.gate) v(vref) v(xdut.ready)
echo "enable $&t_enable" > startup.txt
echo "stop $&t_stop" >> startup.txt
echo "span $&span" >> startup.txt
echo "high_range $&high_range" >> startup.txt
.endc
.end
