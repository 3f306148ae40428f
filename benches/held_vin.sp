* held_vin: VIN held inside the pump-ready window with EN high
.include benches/harness.spice

*--- timing
* VIN rises at the power-up bench's rate (vdd in 10 us) to vin_level and
* is held there for t_hold.
.param t_ramp={10u*vin_level/vdd} t_hold=10u t_stop={t_ramp + t_hold}
.csparam t_ramp={t_ramp} t_stop={t_stop}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  pwl(0 0 {t_ramp} {vin_level})
ven      en_source   0  {vlogic}
vsel     sel_source  0  0

*--- load
.param r_load={load_ma > 0 ? 1.2/(load_ma*1m) : 1e12}
rload    vout        0  {r_load}

.control
save vout vin vpump xdut.ready
tran 1n $&t_stop 0 10n
set wr_singlescale
set wr_vecnames
wrdata held_vin.dat v(vout) v(vin) v(vpump) v(xdut.ready)
echo "ramp_end $&t_ramp" > held_vin.txt
echo "stop $&t_stop" >> held_vin.txt
.endc
.end
