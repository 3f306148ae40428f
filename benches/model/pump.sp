* model pump: VPUMP/VIN, output resistance and refresh time, clock running

*--- timing
* Windows of 10 whole clock cycles. VIN steps 30 mV at 3 us and the
* load by pump_step at 6.2 us, each in 0.2 us. Each level is read over
* a window and checked against the window before it for settling.
.param t_vin=3u t_load=6.2u t_ramp=0.2u
.csparam t_vin={t_vin} t_load={t_load} t_ramp={t_ramp} pump_load={pump_load}

*--- supply and logic inputs
vsupply  vin_source    0       pwl(0 {vdd} {t_vin} {vdd} {t_vin+t_ramp} {vdd+30m})
rin      vin_source    vin     0.2
vclock   clock_source  0       pulse(0 {vlogic} 0 1n 1n 24n 50n)
rclock   clock_source  clk     1k
ven      en_source     0       {vlogic}
ren      en_source     en      1k
vsel     sel_source    0       {high_range*vlogic}
rsel     sel_source    sel     1k
* READY swings to VPUMP in operation.
rready   vpump         ready   1k

*--- clock generator and pump
xclock   vin vpump 0 clk en sel ready ph1 ph2 enh enhb selh selhb enb shdn  clock_gen
xpump    vin ph1 ph2 vpump 0 enb                                      charge_pump
cwph1    ph1           0       {wire_ph1}
cwph2    ph2           0       {wire_ph2}
cwready  ready         0       {wire_ready}

*--- amplifier and detector draw
ipump    vpump         0       pwl(0 {pump_load} {t_load} {pump_load} {t_load+t_ramp} {pump_load+pump_step})

* The pump starts near its level, which saves about 2 us of rise.
.ic v(vpump)={2*vdd - 0.35}

.control
set num_threads=1
save vin vpump
tran 1n 9.4u
meas tran vin_low     avg v(vin)   from=2.5u  to=3u
meas tran vpump_early avg v(vpump) from=2u    to=2.5u
meas tran vpump_low   avg v(vpump) from=2.5u  to=3u
meas tran vin_high    avg v(vin)   from=5.7u  to=6.2u
meas tran vpump_mid   avg v(vpump) from=5.2u  to=5.7u
meas tran vpump_high  avg v(vpump) from=5.7u  to=6.2u
meas tran load_mid    avg v(vpump) from=8.4u  to=8.9u
meas tran load_high   avg v(vpump) from=8.9u  to=9.4u
echo "vin_low $&vin_low" > pump_gain.txt
echo "vin_high $&vin_high" >> pump_gain.txt
echo "vpump_early $&vpump_early" >> pump_gain.txt
echo "vpump_low $&vpump_low" >> pump_gain.txt
echo "vpump_mid $&vpump_mid" >> pump_gain.txt
echo "vpump_high $&vpump_high" >> pump_gain.txt
echo "load_low $&pump_load" > pump_load.txt
echo "load_vpump_low $&vpump_high" >> pump_load.txt
echo "load_vpump_mid $&load_mid" >> pump_load.txt
echo "load_vpump_high $&load_high" >> pump_load.txt
echo "t_vin $&t_vin" >> pump_load.txt
echo "t_load $&t_load" >> pump_load.txt
echo "t_ramp $&t_ramp" >> pump_load.txt
set wr_singlescale
set wr_vecnames
wrdata pump.dat v(vin) v(vpump)
.endc
