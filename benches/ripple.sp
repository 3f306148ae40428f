* ripple: output ripple at 50 mA with the clock running
.include benches/harness.spice
.include benches/preset.spice
.param preset_vin={vdd}
.options reltol=1e-4

*--- timing
* 40 clock periods are read, from 4.5 us after the load reaches 50 mA.
.param t_load=0.5u t_start=6u t_stop=8u high_range=1
.csparam t_start={t_start} t_stop={t_stop}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  {vdd}
ven      en_source   0  {vlogic}
vsel     sel_source  0  {high_range*vlogic}
iload    vout        0  pwl(0 0 {t_load} 0 {t_load+1u} 50m)

.control
save vout
tran 1n $&t_stop
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(vout)
echo "start $&t_start" > ripple.txt
echo "stop $&t_stop" >> ripple.txt
.endc
.end
