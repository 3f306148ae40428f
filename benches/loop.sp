* loop: loop gain by injection at SENSE, clock held, a linearized estimate
.include benches/harness.spice
.include benches/relaxed_steps.spice
.include benches/preset.spice
.param preset_vin={vdd}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=40 sense_ac=1
* no VIN step: both phases run the same periods
.param phase_b_cycles={clock_cycles}
.param t_load=0.2u vin_step=0 t_step=0
* the crossing near 1 MHz, and the phase to -180 degrees above it
.param ac_start=1k ac_stop=1g
vsupply  vin_source  0  {vdd}
ven      en_source   0  {vlogic}
vsel     sel_source  0  {high_range*vlogic}
iload    vout        0  dc {load_ma*1m} pwl(0 0 {t_load} 0 {t_load+1u} {load_ma*1m})

.include benches/held_clock.spice
.end
