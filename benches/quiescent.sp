* quiescent: input current at no load
.include benches/harness.spice
.include benches/preset.spice
.param preset_vin={vdd}

*--- timing
* Whole 50 ns clock cycles: the 2 us spans hold 40 each.
.param t_stop=6u span=2u
.csparam t_stop={t_stop} span={span}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  {vdd}
ven      en_source   0  {vlogic}
vsel     sel_source  0  {high_range*vlogic}

.control
save i(vsupply)
tran 1n $&t_stop 0 10n
set wr_singlescale
set wr_vecnames
wrdata quiescent.dat i(vsupply)
echo "stop $&t_stop" > quiescent.txt
echo "span $&span" >> quiescent.txt
.endc
.end
