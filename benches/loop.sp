* loop: loop gain by injection at SENSE, clock held, a linearized estimate
.include benches/harness.spice

*--- sources
.param clock_rest=0 clock_other={vlogic} sense_ac=1
.param t_enable=0.2u t_load=3u
vsupply  vin_source  0  {vdd}
ven      en_source   0  dc {vlogic} pwl(0 0 {t_enable} 0 {t_enable+1n} {vlogic})
vsel     sel_source  0  {high_range*vlogic}
iload    vout        0  dc {load_ma*1m} pwl(0 0 {t_load} 0 {t_load+1u} {load_ma*1m})

.include benches/held_clock.spice
.end
