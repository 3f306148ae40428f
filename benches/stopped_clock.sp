* stopped_clock: clock held while enabled, well junctions and output
.include benches/harness.spice
.include benches/preset.spice
.param preset_vin={vdd}

*--- timing
* The clock stops high after 100 cycles (5 us), with the regulator
* regulating at 25 mA; the pumped rail then droops until the detector
* disables the amplifier, and the run goes on 25 us with the clock held.
.param t_load=0.5u t_stop=30u
.csparam t_stop={t_stop} t_clock_stop={clock_cycles*50n}

*--- sources
.param clock_rest={vlogic} clock_other=0 clock_cycles=100 sense_ac=0
vsupply  vin_source  0  {vdd}
ven      en_source   0  {vlogic}
vsel     sel_source  0  {high_range*vlogic}
iload    vout        0  pwl(0 0 {t_load} 0 {t_load+1u} 25m)

.control
save vout vin vpump xdut.xpump.t1 xdut.xpump.t2 xdut.xpump.pwell xdut.xpump.nwell xdut.gate xdut.ready
tran 1n $&t_stop 0 10n
set wr_singlescale
set wr_vecnames
wrdata stopped_clock.dat v(vout) v(vin) v(vpump) v(xdut.xpump.t1) v(xdut.xpump.t2) v(xdut.xpump.pwell) v(xdut.xpump.nwell) v(xdut.gate) v(xdut.ready)
echo "clock_stop $&t_clock_stop" > stopped_clock.txt
meas tran ready_low_us when v(xdut.ready)=1.0 fall=1
meas tran vpump_end_v find v(vpump) at=$&t_stop
meas tran vout_end_v find v(vout) at=$&t_stop
.endc
.end
