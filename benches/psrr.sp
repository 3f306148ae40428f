* psrr: supply rejection at 25 mA, clock held, a linearized estimate
.include benches/harness.spice

*--- sources
.param clock_rest=0 clock_other={vlogic} sense_ac=0
.param t_enable=0.2u t_load=3u
vsupply  vin_source  0  dc {vdd} ac 1
ven      en_source   0  dc {vlogic} pwl(0 0 {t_enable} 0 {t_enable+1n} {vlogic})
vsel     sel_source  0  {high_range*vlogic}
iload    vout        0  dc 25m pwl(0 0 {t_load} 0 {t_load+1u} 25m)

.include benches/held_clock.spice
.end
