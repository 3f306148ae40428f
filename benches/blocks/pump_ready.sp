* pump_ready: release and trip levels, current, dummy load, output and power-up

* 0.1 V/us from VIN to 3.4 V, 3.3 V held, then down to 2.2 V
.param t_up   = {(3.4 - vdd)/0.1e6}
.param t_hold = {2u + t_up + 1u}
.param t_down = {t_hold + 10u}

*--- the regulator around the detector
* The amplifier's input pair and soft-start device sit on VREF and its
* current on VPUMP, as in the regulator: the clock generator with its
* clock held gates the enable from READY, and the loop is closed through
* the pass device and the divider in the 1.2 V range.
.subckt attached VPUMP REF READY IBIAS
vsupply VIN     0      {vdd}
vbias   rail    0      {vdd}
ibias   rail    IBIAS  2u
vlog    logic   0      {vlogic}
xclock  VIN VPUMP 0 0 logic 0 READY ph1 ph2 enh enhb selh selhb enb shdn  clock_gen
xamp    VPUMP 0 REF fb gate IBIAS enh enhb enb shdn v1                  error_amp
xpass   VIN gate vout 0 VIN                                             pass_device
xdiv    vout fb selh selhb 0                                            feedback_divider
cout    vout    0      200p
.ends attached

* The amplifier's bias diode and its 2 uA, for the detectors that have no
* amplifier beside them. shorted = 1 shorts it as SHDN does while EN is low.
.subckt bias_diode IBIAS shorted=0
vbias   rail    0      {vdd}
ibias   rail    IBIAS  2u
xmnb0   IBIAS   IBIAS  0      0      sky130_fd_pr__nfet_g5v0d10v5  w=4  l=2  nf=2  ad=0.6   as=0.6   pd=5.2   ps=5.2
xmnoff  IBIAS   short  0      0      sky130_fd_pr__nfet_g5v0d10v5  w=1  l=0.5      ad=0.29  as=0.29  pd=2.58  ps=2.58
vshort  short   0      {shorted*vdd}
.ends bias_diode

*--- slow ramp: levels, current and edges
vins    vin_s_src  0  {vdd}
rins    vin_s_src  vin_s    0.2
vrefs   ref_s_src  0  0.6
rrefs   ref_s_src  ref_s    10k
vpumps  vp_s_src   0  pwl(0 {vdd}  2u {vdd}  {2u + t_up} 3.4  {t_hold} 3.3  {t_down} 3.3  {t_down + 11u} 2.2  {t_down + 13u} 2.2)
rpumps  vp_s_src   vp_s     100
cpumps  vp_s       0        100p
xslow   vin_s  vp_s  0  ref_s  ready_s  bias_s  pump_ready
cloads  ready_s    0        20f
vamps   vp_s       vp_amp_s 0
xamps   vp_amp_s  ref_s  ready_s  bias_s  attached

*--- fast ramp: response at 1 V/us
vinf    vin_f_src  0  {vdd}
rinf    vin_f_src  vin_f    0.2
vreff   ref_f_src  0  0.6
rreff   ref_f_src  ref_f    10k
vpumpf  vp_f_src   0  pwl(0 2.2  2u 2.2  3.1u 3.3  8u 3.3  9.1u 2.2)
rpumpf  vp_f_src   vp_f     100
cpumpf  vp_f       0        100p
xfast   vin_f  vp_f  0  ref_f  ready_f  bias_f  pump_ready
cloadf  ready_f    0        20f
xbiasf  bias_f  bias_diode

*--- near-static ramp: 0.01 V/us through both levels
vinq    vin_q_src  0  {vdd}
rinq    vin_q_src  vin_q    0.2
vrefq   ref_q_src  0  0.6
rrefq   ref_q_src  ref_q    10k
vpumpq  vp_q_src   0  pwl(0 2.3  2u 2.3  3u 2.6  28u 2.85  30u 2.85  73u 2.42)
rpumpq  vp_q_src   vp_q     100
cpumpq  vp_q       0        100p
xstatic vin_q  vp_q  0  ref_q  ready_q  bias_q  pump_ready
cloadq  ready_q    0        20f
vampq   vp_q       vp_amp_q 0
xampq   vp_amp_q  ref_q  ready_q  bias_q  attached

*--- pump held below the trip: VIN at its level, VPUMP from 0 to 2.45 V
* Two copies, EN high and EN low, whose difference is the dummy load.
vinu    vin_u_src  0  {vdd}
rinu    vin_u_src  vin_u    0.2
vrefu   ref_u_src  0  0.6
rrefu   ref_u_src  ref_u    10k
vpumpu  vp_u_src   0  pwl(0 0  25u 2.45)
rpumpu  vp_u_src   vp_u     100
cpumpu  vp_u       0        100p
xbelow  vin_u  vp_u  0  ref_u  ready_u  bias_u  pump_ready
cloadu  ready_u    0        20f
xbiasu  bias_u  bias_diode

vpumpd  vp_d_src   0  pwl(0 0  25u 2.45)
rpumpd  vp_d_src   vp_d     100
cpumpd  vp_d       0        100p
xbelowd vin_u  vp_d  0  ref_u  ready_d  bias_d  pump_ready
cloadd  ready_d    0        20f
xbiasd  bias_d  bias_diode  shorted=1

*--- power-up: VIN and VPUMP from 0 together, then the pump starts at 1 V/us
vinp    vin_p_src  0  pwl(0 0  10u {vdd})
rinp    vin_p_src  vin_p    0.2
vrefp   ref_p_src  0  0.6
rrefp   ref_p_src  ref_p    10k
vpumpp  vp_p_src   0  pwl(0 0  10u {vdd}  12u {vdd}  {12u + (3.3 - vdd)/1e6} 3.3)
rpumpp  vp_p_src   vp_p     100
cpumpp  vp_p       0        100p
xpower  vin_p  vp_p  0  ref_p  ready_p  bias_p  pump_ready
cloadp  ready_p    0        20f
xbiasp  bias_p  bias_diode

.control
save vp_s ready_s vp_f ready_f vp_p ready_p vp_q ready_q ready_u ready_d
+ vpumps#branch vins#branch vrefs#branch vamps#branch vpumpq#branch vampq#branch
+ vpumpu#branch vpumpd#branch
tran 2n 73u 0 10n

*--- slow ramp
let ready_s_frac = v(ready_s)/v(vp_s)
meas tran release_at find v(vp_s) when ready_s_frac=0.5 rise=1
meas tran trip_at    find v(vp_s) when ready_s_frac=0.5 fall=1
meas tran rise_s     trig ready_s_frac val=0.1 rise=1 targ ready_s_frac val=0.9 rise=1
meas tran fall_s     trig ready_s_frac val=0.9 fall=1 targ ready_s_frac val=0.1 fall=1

* settled at 3.3 V from 3 us after the step down from 3.4 V
meas tran t_held when v(vp_s)=3.35 fall=1
let t_iq_start = t_held + 3u
let t_iq_stop  = t_held + 9u
meas tran ivpump_avg avg i(vpumps)  from=$&t_iq_start to=$&t_iq_stop
meas tran iamp_avg   avg i(vamps)   from=$&t_iq_start to=$&t_iq_stop
meas tran ivin_avg   avg i(vins)    from=$&t_iq_start to=$&t_iq_stop
meas tran iref_avg   avg i(vrefs)   from=$&t_iq_start to=$&t_iq_stop
meas tran ready_high avg v(ready_s) from=$&t_iq_start to=$&t_iq_stop
meas tran ready_low  max v(ready_s) from=42u to=45u

*--- fast ramp
let release_level = release_at
let trip_level    = trip_at
let ready_f_frac  = v(ready_f)/v(vp_f)
meas tran t_cross_up   when v(vp_f)=$&release_level rise=1
meas tran t_ready_up   when ready_f_frac=0.5 rise=1
meas tran t_cross_down when v(vp_f)=$&trip_level fall=1
meas tran t_ready_down when ready_f_frac=0.5 fall=1

*--- near-static ramp
let ready_q_frac = v(ready_q)/v(vp_q)
meas tran release_slow find v(vp_q) when ready_q_frac=0.5 rise=1
meas tran trip_slow    find v(vp_q) when ready_q_frac=0.5 fall=1

* VPUMP's load on either side of the release, detector and amplifier
* together: 2.66 to 2.69 V before, 2.83 to 2.85 V after, settled
meas tran iload_before avg i(vpumpq) from=10u to=13u
meas tran iload_after  avg i(vpumpq) from=26u to=28u
meas tran iamp_before  avg i(vampq)  from=10u to=13u
meas tran iamp_after   avg i(vampq)  from=26u to=28u

*--- held below the trip, EN high and EN low
meas tran ibelow_en   avg i(vpumpu) from=40u to=70u
meas tran ibelow_shdn avg i(vpumpd) from=40u to=70u
meas tran ready_below_shdn max v(ready_d) from=0 to=73u

*--- power-up
meas tran t_reach_trip when v(vp_p)=$&trip_level rise=1
meas tran ready_false  max v(ready_p) from=0 to=$&t_reach_trip
meas tran ready_below  max v(ready_u) from=0 to=73u

let release_v         = release_at
let trip_v            = trip_at
let hysteresis_v      = release_at - trip_at
let iq_vpump_ua       = (-ivpump_avg - iamp_avg)*1e6
let iamp_ua           = iamp_avg*1e6
let iload_before_ua   = -iload_before*1e6
let iload_after_ua    = -iload_after*1e6
let load_step_ua      = (iload_before - iload_after)*1e6
let iamp_waiting_ua   = iamp_before*1e6
let iamp_release_ua   = iamp_after*1e6
let iq_below_ua       = -ibelow_shdn*1e6
let idummy_ua         = (ibelow_shdn - ibelow_en)*1e6
let iq_vin_ua         = -ivin_avg*1e6
let iq_vref_na        = -iref_avg*1e9
let ready_high_v      = ready_high
let ready_low_v       = ready_low
let ready_rise_ns     = rise_s*1e9
let ready_fall_ns     = fall_s*1e9
let delay_release_us  = (t_ready_up - t_cross_up)*1e6
let delay_trip_us     = (t_ready_down - t_cross_down)*1e6
let ready_false_max_v = ready_false
let ready_below_max_v = max(ready_below, ready_below_shdn)
let release_slow_v    = release_slow
let trip_slow_v       = trip_slow
let hysteresis_slow_v = release_slow - trip_slow

echo "release_v = $&release_v"
echo "trip_v = $&trip_v"
echo "hysteresis_v = $&hysteresis_v"
echo "release_slow_v = $&release_slow_v"
echo "trip_slow_v = $&trip_slow_v"
echo "hysteresis_slow_v = $&hysteresis_slow_v"
echo "iq_vpump_ua = $&iq_vpump_ua"
echo "iq_vin_ua = $&iq_vin_ua"
echo "iamp_ua = $&iamp_ua"
echo "iq_below_ua = $&iq_below_ua"
echo "idummy_ua = $&idummy_ua"
echo "iamp_waiting_ua = $&iamp_waiting_ua"
echo "iamp_release_ua = $&iamp_release_ua"
echo "iload_before_ua = $&iload_before_ua"
echo "iload_after_ua = $&iload_after_ua"
echo "load_step_ua = $&load_step_ua"
echo "iq_vref_na = $&iq_vref_na"
echo "ready_high_v = $&ready_high_v"
echo "ready_low_v = $&ready_low_v"
echo "ready_rise_ns = $&ready_rise_ns"
echo "ready_fall_ns = $&ready_fall_ns"
echo "delay_release_us = $&delay_release_us"
echo "delay_trip_us = $&delay_trip_us"
echo "ready_false_max_v = $&ready_false_max_v"
echo "ready_below_max_v = $&ready_below_max_v"

.endc

.end
