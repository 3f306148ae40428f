* clock_gen: phases, dead time, level shifters and supply current

*--- supplies and inputs
vsup      vsup      0  {vdd}
rsup      vsup      vin        0.2
vfly      vfly      0  {vdd}
vpsup     vpsup     0  {2*vdd-0.4}
rpsup     vpsup     vpump      10

vclk      clk_src   0  pulse(0 {vlogic} 5n 1n 1n 24n 50n)
ven       en_src    0  pulse(0 {vlogic} 200n 1n 1n 1000n 10u)
vsel      sel_src   0  pulse(0 {vlogic} 400n 1n 1n 10u 20u)

*--- clock generator with the flying capacitors
rclk      clk_src   clk        1k
ren       en_src    en         1k
rsel      sel_src   sel        1k
xdut      vin vpump 0 clk en sel ph1 ph2 enh enhb selh selhb enb  clock_gen

xfly1     ph1  vfly  sky130_fd_pr__cap_mim_m3_1  w=55  l=55
xfly2     ph2  vfly  sky130_fd_pr__cap_mim_m3_1  w=55  l=55
cbp1      ph1   0  0.6p
cbp2      ph2   0  0.6p
cenh      enh   0  0.2p
cenhb     enhb  0  0.2p
cselh     selh  0  0.1p
cselhb    selhb 0  0.1p
cenb      enb   0  0.2p

*--- second copy for supply current, parasitic loads only
vsup_q    vsup_q    0  {vdd}
rsup_q    vsup_q    vin_q      0.2
vpsup_q   vpsup_q   0  {2*vdd-0.4}
rpsup_q   vpsup_q   vpump_q    10
rclk_q    clk_src   clk_q      1k
ren_q     en_src    en_q       1k
rsel_q    sel_src   sel_q      1k
xiq       vin_q vpump_q 0 clk_q en_q sel_q ph1_q ph2_q enh_q enhb_q selh_q selhb_q enb_q  clock_gen

cbp1_q    ph1_q   0  0.6p
cbp2_q    ph2_q   0  0.6p
cenh_q    enh_q   0  0.2p
cenhb_q   enhb_q  0  0.2p
cselh_q   selh_q  0  0.1p
cselhb_q  selhb_q 0  0.1p
cenb_q    enb_q   0  0.2p

*--- third copy with VPUMP at its start-up level
vsup_s    vsup_s    0  {vdd}
rsup_s    vsup_s    vin_s      0.2
vpsup_s   vpsup_s   0  {vdd-0.5}
rpsup_s   vpsup_s   vpump_s    10
rclk_s    clk_src   clk_s      1k
ren_s     en_src    en_s       1k
rsel_s    sel_src   sel_s      1k
xstart    vin_s vpump_s 0 clk_s en_s sel_s ph1_s ph2_s enh_s enhb_s selh_s selhb_s enb_s  clock_gen

cbp1_s    ph1_s   0  0.6p
cbp2_s    ph2_s   0  0.6p
cenh_s    enh_s   0  0.2p
cenhb_s   enhb_s  0  0.2p
cselh_s   selh_s  0  0.1p
cselhb_s  selhb_s 0  0.1p
cenb_s    enb_s   0  0.2p

*--- corner values for the measurements
.csparam vin_level   = {vdd}
.csparam vpump_level = {2*vdd-0.4}
.csparam logic_level = {vlogic}
.csparam start_level = {vdd-0.5}

.control
tran 0.02n 1300n 0 0.05n

let mid  = vin_level / 2
let low  = 0.1 * vin_level
let high = 0.9 * vin_level
let pump_mid  = vpump_level / 2
let logic_mid = logic_level / 2
let start_mid = start_level / 2

* phases and dead time (cycle after 800 ns, CLK rises at 805.5 ns)
meas tran dead_rise  trig v(ph2) val=$&mid fall=1 td=805n  targ v(ph1) val=$&mid rise=1 td=805n
meas tran dead_fall  trig v(ph1) val=$&mid fall=1 td=830n  targ v(ph2) val=$&mid rise=1 td=830n
meas tran ph1_rise   trig v(ph1) val=$&low  rise=1 td=805n  targ v(ph1) val=$&high rise=1 td=805n
meas tran ph1_fall   trig v(ph1) val=$&high fall=1 td=830n  targ v(ph1) val=$&low  fall=1 td=830n
meas tran ph2_rise   trig v(ph2) val=$&low  rise=1 td=830n  targ v(ph2) val=$&high rise=1 td=830n
meas tran ph2_fall   trig v(ph2) val=$&high fall=1 td=805n  targ v(ph2) val=$&low  fall=1 td=805n
meas tran ph1_period trig v(ph1) val=$&mid rise=1 td=805n  targ v(ph1) val=$&mid rise=2 td=805n
meas tran ph1_high   max v(ph1) from=900n to=1000n
meas tran ph2_high   max v(ph2) from=900n to=1000n

* gating by EN
meas tran ph1_idle   max v(ph1) from=20n   to=195n
meas tran ph2_idle   max v(ph2) from=20n   to=195n
meas tran ph1_stop   max v(ph1) from=1250n to=1300n
meas tran ph2_stop   max v(ph2) from=1250n to=1300n

* level shifters and ENB
meas tran vpump_v      find v(vpump)   at=1150n
meas tran enh_high_v   find v(enh)     at=1150n
meas tran enhb_high_v  find v(enhb)    at=150n
meas tran selh_high_v  find v(selh)    at=1150n
meas tran selhb_high_v find v(selhb)   at=350n
meas tran enb_high_v   find v(enb)     at=150n
meas tran enh_delay    trig v(en)  val=$&logic_mid rise=1  targ v(enh)  val=$&pump_mid rise=1
meas tran selh_delay   trig v(sel) val=$&logic_mid rise=1  targ v(selh) val=$&pump_mid rise=1

meas tran vpump_start_v  find v(vpump_s) at=1150n
meas tran enh_start_v    find v(enh_s)   at=1150n
meas tran enhb_start_v   find v(enhb_s)  at=150n
meas tran selh_start_v   find v(selh_s)  at=1150n
meas tran selhb_start_v  find v(selhb_s) at=350n
meas tran enh_start_delay  trig v(en_s)  val=$&logic_mid rise=1  targ v(enh_s)  val=$&start_mid rise=1
meas tran selh_start_delay trig v(sel_s) val=$&logic_mid rise=1  targ v(selh_s) val=$&start_mid rise=1

* supply current over ten whole cycles
meas tran iin_q    avg i(vsup_q)  from=605n to=1105n
meas tran ipump_q  avg i(vpsup_q) from=605n to=1105n
meas tran iin_main avg i(vsup)    from=605n to=1105n

* worse of the two phases
let dead_time_ns = 1e9 * dead_rise
if dead_fall < dead_rise
  let dead_time_ns = 1e9 * dead_fall
end
let ph_rise_ns = 1e9 * ph1_rise
if ph2_rise > ph1_rise
  let ph_rise_ns = 1e9 * ph2_rise
end
let ph_fall_ns = 1e9 * ph1_fall
if ph2_fall > ph1_fall
  let ph_fall_ns = 1e9 * ph2_fall
end
let ph_high_v = ph1_high
if ph2_high < ph1_high
  let ph_high_v = ph2_high
end
let ph_idle_v = ph1_idle
if ph2_idle > ph1_idle
  let ph_idle_v = ph2_idle
end
let ph_stop_v = ph1_stop
if ph2_stop > ph1_stop
  let ph_stop_v = ph2_stop
end

let freq_mhz      = 1e-6 / ph1_period
let enh_delay_ns  = 1e9 * enh_delay
let selh_delay_ns = 1e9 * selh_delay
let enh_start_delay_ns  = 1e9 * enh_start_delay
let selh_start_delay_ns = 1e9 * selh_start_delay
let iq_ua         = -1e6 * iin_q
let ipump_ua      = -1e6 * ipump_q
let iin_loaded_ua = -1e6 * iin_main

echo "dead_time_ns = $&dead_time_ns"
echo "ph_rise_ns = $&ph_rise_ns"
echo "ph_fall_ns = $&ph_fall_ns"
echo "freq_mhz = $&freq_mhz"
echo "ph_high_v = $&ph_high_v"
echo "ph_idle_v = $&ph_idle_v"
echo "ph_stop_v = $&ph_stop_v"
echo "vpump_v = $&vpump_v"
echo "enh_high_v = $&enh_high_v"
echo "enhb_high_v = $&enhb_high_v"
echo "selh_high_v = $&selh_high_v"
echo "selhb_high_v = $&selhb_high_v"
echo "enb_high_v = $&enb_high_v"
echo "enh_delay_ns = $&enh_delay_ns"
echo "selh_delay_ns = $&selh_delay_ns"
echo "vpump_start_v = $&vpump_start_v"
echo "enh_start_v = $&enh_start_v"
echo "enhb_start_v = $&enhb_start_v"
echo "selh_start_v = $&selh_start_v"
echo "selhb_start_v = $&selhb_start_v"
echo "enh_start_delay_ns = $&enh_start_delay_ns"
echo "selh_start_delay_ns = $&selh_start_delay_ns"
echo "iq_ua = $&iq_ua"
echo "ipump_ua = $&ipump_ua"
echo "iin_loaded_ua = $&iin_loaded_ua"
.endc

.end
