*======================================================================
* psrr_held.spice  supply rejection with the clock held, 25 mA
*======================================================================

* The deck that includes this sets the sweep (ac_start, ac_stop).
.include benches/harness.spice
.include benches/preset.spice

*--- sources
* VIN steps up by 30 mV at t_step, with the clock running, to give the
* running pump's VPUMP/VIN; the clock is held 4 us later. Phase b, run
* second, starts at the final VIN and is held after 60 periods.
.param clock_rest=0 clock_other={vlogic} clock_cycles=162 phase_b_cycles=60 sense_ac=0
.param t_load=0.5u vin_step=30m t_step=3u
.param preset_vin={vdd - vin_step}
vsupply  vin_source  0  dc {vdd} ac 1 pwl(0 {vdd-vin_step} {t_step} {vdd-vin_step} {t_step+0.2u} {vdd})
ven      en_source   0  {vlogic}
vsel     sel_source  0  {high_range*vlogic}
iload    vout        0  dc 25m pwl(0 0 {t_load} 0 {t_load+1u} 25m)

*--- running pump's VPUMP/VIN on the held rail
* The held pump leaves VPUMP following VIN only by CF/(CF + CR), while
* the running pump makes it follow about 2 VIN well past 10 kHz. The
* ratio measured in the transient drives VPUMP during the AC, through
* 1 F. The coupling is 1 fF during the transient: a 1 F capacitor there,
* even behind 1 GOhm, slowed the transient threefold.
vdrive   drive_source 0  dc 0 ac {pump_drive}
rdrive   drive_source drive_node  {hold_r}
cdrive   drive_node   vpump       {drive_c}

.include benches/held_clock.spice
