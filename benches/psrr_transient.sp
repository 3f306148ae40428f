* psrr_transient: supply rejection at 25 mA, clock running

.include benches/harness.spice
.include benches/preset.spice
.param preset_vin={vdd}

*--- timing
* One whole period of the tone is analysed, from 4 us after the load
* step, once the loop's own step has died away. The row-free record reads
* 10 kHz; make psrr-curve adds 1 and 100 kHz.
.param t_load=0.5u t_sine=5u t_start=5.5u tone=10k
.param t_stop={t_start + 1/tone}
.csparam t_start={t_start} t_stop={t_stop} tone={tone}
.options reltol=1e-4

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  sin({vdd} 50m {tone} {t_sine})
ven      en_source   0  {vlogic}
vsel     sel_source  0  {high_range*vlogic}
iload    vout        0  pwl(0 0 {t_load} 0 {t_load+1u} 25m)

.control
save vin vout
tran 1n $&t_stop
set wr_singlescale
set wr_vecnames
wrdata psrr_transient.dat v(vin) v(vout)
echo "start $&t_start" > psrr_transient.txt
echo "frequency $&tone" >> psrr_transient.txt
.endc
.end
