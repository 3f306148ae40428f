*======================================================================
* powerup_run.spice  VIN ramp with EN high, shared by the power-up decks
*======================================================================

*--- timing
* VIN rises from 0 to its corner value in 10 us with EN, the clock, the
* reference and the bias already present.
.param t_ramp=10u t_stop=22u span=1u
.csparam t_ramp={t_ramp} t_stop={t_stop} span={span} high_range={high_range}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  pwl(0 0 {t_ramp} {vdd})
ven      en_source   0  {vlogic}
vsel     sel_source  0  {high_range*vlogic}

*--- load
.param r_load={loaded ? (1.2 + 0.3*high_range)/50m : 1e12}
rload    vout        0  {r_load}

.control
save vout vin vpump xdut.xpump.t1 xdut.xpump.t2 xdut.xpump.pwell xdut.xpump.nwell xdut.gate
tran 1n $&t_stop 0 10n
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(vout) v(vin) v(vpump) v(xdut.xpump.t1) v(xdut.xpump.t2) v(xdut.xpump.pwell) v(xdut.xpump.nwell) v(xdut.gate)
echo "ramp_end $&t_ramp" > powerup.txt
echo "stop $&t_stop" >> powerup.txt
echo "span $&span" >> powerup.txt
echo "high_range $&high_range" >> powerup.txt
.endc
