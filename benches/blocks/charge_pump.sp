* charge_pump: pumped level, ripple, start-up and input current

*--- supplies and inputs
vvin   vsup  0     {vdd}
rvin   vsup  vin   0.2

* complementary phases 0 to VIN, 3 ns edges, clock from 0.5 us
vph1   ph1s  0     pulse(0 {vdd} 0.5u   3n 3n 22n 50n)
rph1   ph1s  ph1   50
vph2   ph2s  0     pulse(0 {vdd} 0.525u 3n 3n 22n 50n)
rph2   ph2s  ph2   50

*--- device under test
xpump  vin  ph1  ph2  vpump  0  charge_pump

*--- error amplifier draw
* Enabled with the clock. An ideal sink on the idle pump would pull
* VPUMP below ground, which the amplifier cannot do.
iload  vpump  0  pulse(0 65u 0.5u 1n 1n 1 2)

.control
tran 0.1n 10.5u 0 0.2n

* idle level, then the last 20 clock cycles
meas tran vpump_idle find v(vpump) at=0.45u
meas tran vpump_avg  avg  v(vpump) from=9.5u to=10.5u
meas tran vpump_pp   pp   v(vpump) from=9.5u to=10.5u
meas tran iin_avg    avg  i(vvin)  from=9.5u to=10.5u

* Only the sourcing half of each phase current is drawn from the
* driver supply, so the sinking half is dropped.
let iph1 = -i(vph1)
let iph2 = -i(vph2)
let iph1_src = iph1 * (iph1 gt 0)
let iph2_src = iph2 * (iph2 gt 0)
meas tran iph1_avg avg iph1_src from=9.5u to=10.5u
meas tran iph2_avg avg iph2_src from=9.5u to=10.5u

let vpump_v = vpump_avg
let threshold = 0.98 * vpump_v
meas tran t98 when v(vpump)=$&threshold rise=1

let vpump_idle_v    = vpump_idle
let vpump_ripple_mv = vpump_pp * 1e3
let vpump_rise_us   = (t98 - 0.5u) * 1e6
let iin_ua          = -iin_avg * 1e6
let iph_ua          = (iph1_avg + iph2_avg) * 1e6
let iloss_ua        = iin_ua + iph_ua - 2 * 65

echo "vpump_v = $&vpump_v"
echo "vpump_ripple_mv = $&vpump_ripple_mv"
echo "vpump_rise_us = $&vpump_rise_us"
echo "vpump_idle_v = $&vpump_idle_v"
echo "iin_ua = $&iin_ua"
echo "iph_ua = $&iph_ua"
echo "iloss_ua = $&iloss_ua"

*--- low input
alterparam vdd=1.60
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
