* charge_pump: pumped level, ripple, start-up, input current and well junctions

*--- run settings, set again before every run
.param vstart = {vdd}
.param tramp  = 1n
.param ten    = 0.512u
.param tdis   = 1
.param thold  = 1
.param tagain = 2
.csparam vdd_corner = {vdd}

*--- supplies
vvin   vsup  0     pwl(0 {vstart} {tramp} {vdd})
rvin   vsup  vin   0.2

*--- enable, clock and clock hold (unit levels)
* EN rises in the middle of a clock high half, so PH1 starts first.
ven    en    0     pwl(0 0 {ten} 0 {ten+1n} 1 {tdis} 1 {tdis+1n} 0 {tagain} 0 {tagain+1n} 1)
vclk   clk   0     pulse(0 1 0 3n 3n 22n 50n)
vhold  hold  0     pwl(0 0 {thold} 0 {thold+3n} 1 {thold+20u} 1 {thold+20u+3n} 0)

* Phases run while EN is high and VIN is above 1.2 V, as from the clock
* generator. A hold keeps PH1 high and PH2 low.
bgate  gates 0     v = v(en) * u(v(vin) - 1.2)
rgate  gates gate  1k
cgate  gate  0     1p

*--- complementary phases 0 to VIN, crossing together, through 50 Ohm
bph1   ph1d  0     v = v(vin) * v(gate) * max(v(clk), v(hold))
vmph1  ph1d  ph1s  0
rph1   ph1s  ph1   50
bph2   ph2d  0     v = v(vin) * v(gate) * (1 - max(v(clk), v(hold)))
vmph2  ph2d  ph2s  0
rph2   ph2s  ph2   50

*--- pump-ready detector, release 2.8 V and trip 2.55 V
brdy   rdys  0     v = u(v(vpump) - 2.8) + u(v(vpump) - 2.55) * u(2.8 - v(vpump)) * u(v(rdy) - 0.5)
rrdy   rdys  rdy   1k
crdy   rdy   0     1p

*--- ENB at the VIN level, high unless enabled and ready
benb   enbs  0     v = v(vin) * (1 - v(en) * v(rdy))
renb   enbs  enb   1k
cenb   enb   0     0.2p

*--- device under test
xpump  vin  ph1  ph2  vpump  0  enb  charge_pump

*--- error amplifier and detector draw
* The amplifier takes 65 uA while ENB is low. The detector's 1.5 uA
* fades below 0.2 V, since it cannot pull VPUMP below ground.
bload  vpump 0     i = 65u * v(en) * v(rdy) + 1.5u * tanh(max(v(vpump), 0) / 0.1)

.control
save v(vin) v(vpump) v(enb) v(xpump.t1) v(xpump.t2) v(xpump.pwell) v(xpump.nwell)
+ i(vvin) i(vmph1) i(vmph2)

define min2(x, y) (x lt y) * x + (x ge y) * y
define max2(x, y) (x gt y) * x + (x le y) * y
* Junctions, each printed as its largest forward bias in a mode:
*   pw_dnw       p-well to deep n-well (VIN)
*   sub_dnw      substrate to deep n-well
*   pwell_n      n+ of the p-well devices (T1, T2, VIN) to the p-well
*   plate_nwell  p+ on T1 and T2 to the n-well
*   vpump_nwell  p+ on VPUMP to the n-well
*   nwell_sub    substrate to n-well
*   sub_n        n+ of the substrate devices to the substrate
set junctions = ( pw_dnw sub_dnw pwell_n plate_nwell vpump_nwell nwell_sub sub_n )
set worst = 0

*======================================================================
* Enable start-up and running
*======================================================================
tran 0.1n 10.5u 0 0.2n

meas tran vpump_idle find v(vpump) at=0.45u
meas tran iin_idle   avg  i(vvin)  from=0.1u to=0.45u
meas tran vpump_avg  avg  v(vpump) from=9.5u to=10.5u
meas tran vpump_pp   pp   v(vpump) from=9.5u to=10.5u
meas tran iin_avg    avg  i(vvin)  from=9.5u to=10.5u

* Only the sourcing half of each phase current is drawn from the
* driver supply, so the sinking half is dropped.
let iph1 = i(vmph1)
let iph2 = i(vmph2)
let iph1_src = iph1 * (iph1 gt 0)
let iph2_src = iph2 * (iph2 gt 0)
meas tran iph1_avg avg iph1_src from=9.5u to=10.5u
meas tran iph2_avg avg iph2_src from=9.5u to=10.5u

let vpump_v = vpump_avg
let threshold = 0.98 * vpump_v
meas tran t98 when v(vpump)=$&threshold rise=1

* The load is the amplifier's 65 uA and the detector's 1.5 uA.
let vpump_idle_v    = vpump_idle
let vpump_ripple_mv = vpump_pp * 1e3
let vpump_rise_us   = (t98 - 0.512u) * 1e6
let iin_idle_ua     = -iin_idle * 1e6
let iin_ua          = -iin_avg * 1e6
let iph_ua          = (iph1_avg + iph2_avg) * 1e6
let iloss_ua        = iin_ua + iph_ua - 2 * 66.5

echo "vpump_v = $&vpump_v"
echo "vpump_ripple_mv = $&vpump_ripple_mv"
echo "vpump_rise_us = $&vpump_rise_us"
echo "vpump_idle_v = $&vpump_idle_v"
echo "iin_idle_ua = $&iin_idle_ua"
echo "iin_ua = $&iin_ua"
echo "iph_ua = $&iph_ua"
echo "iloss_ua = $&iloss_ua"

* junction forward bias, anode minus cathode
let t1 = v(xpump.t1)
let t2 = v(xpump.t2)
let nw = v(xpump.nwell)
let pw = v(xpump.pwell)
let f_pw_dnw      = pw - v(vin)
let f_sub_dnw     = -v(vin)
let f_pwell_n     = pw - min2(min2(t1, t2), v(vin))
let f_plate_nwell = max2(t1, t2) - nw
let f_vpump_nwell = v(vpump) - nw
let f_nwell_sub   = -nw
let f_sub_n       = -min2(min2(min2(t1, t2), min2(nw, pw)), min2(v(vpump), v(vin)))

let window = (time ge 0.512u) * (time le 6u)
foreach j $junctions
  let fwd_{$j}_startup_v = vecmax(f_{$j} * window - 10 * (1 - window))
  let tmp = fwd_{$j}_startup_v
  echo "fwd_{$j}_startup_v = $&tmp"
  if tmp > $worst
    set worst = "$&tmp"
  end
end
let window = (time ge 8.5u) * (time le 10.5u)
foreach j $junctions
  let fwd_{$j}_running_v = vecmax(f_{$j} * window - 10 * (1 - window))
  let tmp = fwd_{$j}_running_v
  echo "fwd_{$j}_running_v = $&tmp"
  if tmp > $worst
    set worst = "$&tmp"
  end
end

*======================================================================
* Disabled, then enabled again from the idle state
*======================================================================
* Disabled from 5 us until VPUMP has settled near its idle level. The
* idle operating point covers the state after a long time.
alterparam ten=0.212u
alterparam tdis=5.012u
alterparam tagain=80.012u
reset
tran 0.1n 84u 0 1n

let t1 = v(xpump.t1)
let t2 = v(xpump.t2)
let nw = v(xpump.nwell)
let pw = v(xpump.pwell)
let f_pw_dnw      = pw - v(vin)
let f_sub_dnw     = -v(vin)
let f_pwell_n     = pw - min2(min2(t1, t2), v(vin))
let f_plate_nwell = max2(t1, t2) - nw
let f_vpump_nwell = v(vpump) - nw
let f_nwell_sub   = -nw
let f_sub_n       = -min2(min2(min2(t1, t2), min2(nw, pw)), min2(v(vpump), v(vin)))

let window = (time le 0.2u) + (time ge 5.012u) * (time le 80.012u)
foreach j $junctions
  let fwd_{$j}_disabled_v = vecmax(f_{$j} * window - 10 * (1 - window))
  let tmp = fwd_{$j}_disabled_v
  echo "fwd_{$j}_disabled_v = $&tmp"
  if tmp > $worst
    set worst = "$&tmp"
  end
end
let window = time ge 80.012u
foreach j $junctions
  let fwd_{$j}_restart_v = vecmax(f_{$j} * window - 10 * (1 - window))
  let tmp = fwd_{$j}_restart_v
  echo "fwd_{$j}_restart_v = $&tmp"
  if tmp > $worst
    set worst = "$&tmp"
  end
end

*======================================================================
* Power-up with EN high, VIN 0 to the corner's level in 10 us
*======================================================================
alterparam vstart=0
alterparam tramp=10u
alterparam ten=1n
alterparam tdis=1
alterparam tagain=2
reset
tran 0.1n 20u 0 0.2n

let t1 = v(xpump.t1)
let t2 = v(xpump.t2)
let nw = v(xpump.nwell)
let pw = v(xpump.pwell)
let f_pw_dnw      = pw - v(vin)
let f_sub_dnw     = -v(vin)
let f_pwell_n     = pw - min2(min2(t1, t2), v(vin))
let f_plate_nwell = max2(t1, t2) - nw
let f_vpump_nwell = v(vpump) - nw
let f_nwell_sub   = -nw
let f_sub_n       = -min2(min2(min2(t1, t2), min2(nw, pw)), min2(v(vpump), v(vin)))

let window = time ge 0
foreach j $junctions
  let fwd_{$j}_powerup_v = vecmax(f_{$j} * window - 10 * (1 - window))
  let tmp = fwd_{$j}_powerup_v
  echo "fwd_{$j}_powerup_v = $&tmp"
  if tmp > $worst
    set worst = "$&tmp"
  end
end

*======================================================================
* Stopped clock, PH1 held high for 20 us
*======================================================================
alterparam vstart=$&vdd_corner
alterparam tramp=1n
alterparam ten=0.212u
alterparam thold=5.039u
reset
tran 0.1n 32u 0 0.2n

let t1 = v(xpump.t1)
let t2 = v(xpump.t2)
let nw = v(xpump.nwell)
let pw = v(xpump.pwell)
let f_pw_dnw      = pw - v(vin)
let f_sub_dnw     = -v(vin)
let f_pwell_n     = pw - min2(min2(t1, t2), v(vin))
let f_plate_nwell = max2(t1, t2) - nw
let f_vpump_nwell = v(vpump) - nw
let f_nwell_sub   = -nw
let f_sub_n       = -min2(min2(min2(t1, t2), min2(nw, pw)), min2(v(vpump), v(vin)))

let window = time ge 4.5u
foreach j $junctions
  let fwd_{$j}_stopped_v = vecmax(f_{$j} * window - 10 * (1 - window))
  let tmp = fwd_{$j}_stopped_v
  echo "fwd_{$j}_stopped_v = $&tmp"
  if tmp > $worst
    set worst = "$&tmp"
  end
end

echo "fwd_max_v = $worst"

*======================================================================
* Low input
*======================================================================
alterparam thold=1
alterparam ten=0.512u
alterparam vdd=1.60
alterparam vstart=1.60
reset
tran 0.1n 10.5u 0 0.2n
meas tran vpump_avg_160 avg v(vpump) from=9.5u to=10.5u
meas tran vpump_pp_160  pp  v(vpump) from=9.5u to=10.5u
let vpump_160_v         = vpump_avg_160
let vpump_ripple_160_mv = vpump_pp_160 * 1e3
echo "vpump_160_v = $&vpump_160_v"
echo "vpump_ripple_160_mv = $&vpump_ripple_160_mv"
.endc

.end
