* clock_gen: phases, non-overlap, enables, level shifters and supply current

*--- supplies and inputs
vsup      vsup      0  {vdd}
rsup      vsup      vin        0.2
vfly      vfly      0  {vdd}
vpsup     vpsup     0  {2*vdd-0.4}
rpsup     vpsup     vpump      10

* EN high from 200 to 1200 ns, READY high from 500 ns on, so that the
* four cases of EN and READY fall at 150, 450, 1150 and 1290 ns.
vclk      clk_src   0  pulse(0 {vlogic} 5n 1n 1n 24n 50n)
ven       en_src    0  pulse(0 {vlogic} 200n 1n 1n 1000n 10u)
vsel      sel_src   0  pulse(0 {vlogic} 400n 1n 1n 10u 20u)
vready    ready_src 0  pulse(0 {2*vdd-0.4} 500n 1n 1n 10u 20u)

*--- clock generator with the flying capacitors
rclk      clk_src   clk        1k
ren       en_src    en         1k
rsel      sel_src   sel        1k
rready    ready_src ready      1k
xdut      vin vpump 0 clk en sel ready ph1 ph2 enh enhb selh selhb enb shdn  clock_gen

xfly1     ph1  vfly  sky130_fd_pr__cap_mim_m3_1  w=58  l=58
xfly2     ph2  vfly  sky130_fd_pr__cap_mim_m3_1  w=58  l=58
cbp1      ph1   0  0.6p
cbp2      ph2   0  0.6p
cenh      enh   0  0.2p
cenhb     enhb  0  0.2p
cselh     selh  0  0.1p
cselhb    selhb 0  0.1p
cenb      enb   0  0.2p
* pump switch gate
cenb_sw   enb   0  0.1p

*--- second copy for supply current, parasitic loads only
vsup_q    vsup_q    0  {vdd}
rsup_q    vsup_q    vin_q      0.2
vpsup_q   vpsup_q   0  {2*vdd-0.4}
rpsup_q   vpsup_q   vpump_q    10
rclk_q    clk_src   clk_q      1k
ren_q     en_src    en_q       1k
rsel_q    sel_src   sel_q      1k
rready_q  ready_src ready_q    1k
xiq       vin_q vpump_q 0 clk_q en_q sel_q ready_q ph1_q ph2_q enh_q enhb_q selh_q selhb_q enb_q shdn_q  clock_gen

cbp1_q    ph1_q   0  0.6p
cbp2_q    ph2_q   0  0.6p
cenh_q    enh_q   0  0.2p
cenhb_q   enhb_q  0  0.2p
cselh_q   selh_q  0  0.1p
cselhb_q  selhb_q 0  0.1p
cenb_q    enb_q   0  0.2p
cenb_sw_q enb_q   0  0.1p

*--- third copy with VPUMP at its start-up level
* READY keeps the running level here, so that this copy checks the
* level shifters alone at the low VPUMP.
vsup_s    vsup_s    0  {vdd}
rsup_s    vsup_s    vin_s      0.2
vpsup_s   vpsup_s   0  {vdd-0.5}
rpsup_s   vpsup_s   vpump_s    10
rclk_s    clk_src   clk_s      1k
ren_s     en_src    en_s       1k
rsel_s    sel_src   sel_s      1k
rready_s  ready_src ready_s    1k
xstart    vin_s vpump_s 0 clk_s en_s sel_s ready_s ph1_s ph2_s enh_s enhb_s selh_s selhb_s enb_s shdn_s  clock_gen

cbp1_s    ph1_s   0  0.6p
cbp2_s    ph2_s   0  0.6p
cenh_s    enh_s   0  0.2p
cenhb_s   enhb_s  0  0.2p
cselh_s   selh_s  0  0.1p
cselhb_s  selhb_s 0  0.1p
cenb_s    enb_s   0  0.2p
cenb_sw_s enb_s   0  0.1p

*--- corner values for the measurements
.csparam vin_level   = {vdd}
.csparam vpump_level = {2*vdd-0.4}
.csparam logic_level = {vlogic}
.csparam start_level = {vdd-0.5}

.control
save v(ph1) v(ph2) v(enh) v(enhb) v(selh) v(selhb) v(enb) v(vpump) v(en) v(sel) v(ready)
save v(xdut.phase1_p_gate) v(xdut.phase1_n_gate) v(xdut.phase2_p_gate) v(xdut.phase2_n_gate)
save v(vpump_s) v(enh_s) v(enhb_s) v(selh_s) v(selhb_s) v(en_s) v(sel_s) v(ready_s)
save i(vsup) i(vsup_q) i(vpsup_q)
save @m.xdut.xda9.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xda10.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xdb9.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xdb10.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.02n 1300n 0 0.05n

let mid  = vin_level / 2
let low  = 0.1 * vin_level
let high = 0.9 * vin_level
let pump_mid  = vpump_level / 2
let logic_mid = logic_level / 2
let start_mid = start_level / 2

* gate non-overlap at each driver (cycle after 800 ns, CLK rises at 805.5 ns)
meas tran gap_ph1_rise trig v(xdut.phase1_n_gate) val=$&mid fall=1 td=805n  targ v(xdut.phase1_p_gate) val=$&mid fall=1 td=805n
meas tran gap_ph2_fall trig v(xdut.phase2_p_gate) val=$&mid rise=1 td=805n  targ v(xdut.phase2_n_gate) val=$&mid rise=1 td=805n
meas tran gap_ph1_fall trig v(xdut.phase1_p_gate) val=$&mid rise=1 td=830n  targ v(xdut.phase1_n_gate) val=$&mid rise=1 td=830n
meas tran gap_ph2_rise trig v(xdut.phase2_n_gate) val=$&mid fall=1 td=830n  targ v(xdut.phase2_p_gate) val=$&mid fall=1 td=830n

* The same, from the breaking gate at 10 % from its final level to
* the making gate at 10 % from its start: both devices are then off
* whatever their thresholds.
meas tran clear_ph1_rise trig v(xdut.phase1_n_gate) val=$&low  fall=1 td=805n  targ v(xdut.phase1_p_gate) val=$&high fall=1 td=805n
meas tran clear_ph2_fall trig v(xdut.phase2_p_gate) val=$&high rise=1 td=805n  targ v(xdut.phase2_n_gate) val=$&low  rise=1 td=805n
meas tran clear_ph1_fall trig v(xdut.phase1_p_gate) val=$&high rise=1 td=830n  targ v(xdut.phase1_n_gate) val=$&low  rise=1 td=830n
meas tran clear_ph2_rise trig v(xdut.phase2_n_gate) val=$&low  fall=1 td=830n  targ v(xdut.phase2_p_gate) val=$&high fall=1 td=830n

* Current through both output devices of a driver at once: the
* smaller of the two drain currents at each time point.
let ip1 = abs(@m.xdut.xda9.msky130_fd_pr__pfet_g5v0d10v5[id])
let in1 = abs(@m.xdut.xda10.msky130_fd_pr__nfet_g5v0d10v5[id])
let ip2 = abs(@m.xdut.xdb9.msky130_fd_pr__pfet_g5v0d10v5[id])
let in2 = abs(@m.xdut.xdb10.msky130_fd_pr__nfet_g5v0d10v5[id])
let through = ip1 * (ip1 le in1) + in1 * (in1 lt ip1) + ip2 * (ip2 le in2) + in2 * (in2 lt ip2)
meas tran through_avg  avg through from=605n to=1105n
meas tran through_peak max through from=605n to=1105n

* phase crossing at the plates
meas tran cross_rise  trig v(ph2) val=$&mid fall=1 td=805n  targ v(ph1) val=$&mid rise=1 td=805n
meas tran cross_fall  trig v(ph1) val=$&mid fall=1 td=830n  targ v(ph2) val=$&mid rise=1 td=830n
meas tran cross_rise_v find v(ph1) when v(ph1)=v(ph2) cross=1 td=805n
meas tran cross_fall_v find v(ph1) when v(ph1)=v(ph2) cross=1 td=830n

* edges and period
meas tran ph1_rise   trig v(ph1) val=$&low  rise=1 td=805n  targ v(ph1) val=$&high rise=1 td=805n
meas tran ph1_fall   trig v(ph1) val=$&high fall=1 td=830n  targ v(ph1) val=$&low  fall=1 td=830n
meas tran ph2_rise   trig v(ph2) val=$&low  rise=1 td=830n  targ v(ph2) val=$&high rise=1 td=830n
meas tran ph2_fall   trig v(ph2) val=$&high fall=1 td=805n  targ v(ph2) val=$&low  fall=1 td=805n
meas tran ph1_period trig v(ph1) val=$&mid rise=1 td=805n  targ v(ph1) val=$&mid rise=2 td=805n
meas tran ph1_high   max v(ph1) from=900n to=1000n
meas tran ph2_high   max v(ph2) from=900n to=1000n

* gating by EN, with READY low until 500 ns
meas tran ph1_idle   max v(ph1) from=20n   to=195n
meas tran ph2_idle   max v(ph2) from=20n   to=195n
meas tran ph1_wait   pp  v(ph1) from=300n  to=495n
meas tran ph2_wait   pp  v(ph2) from=300n  to=495n
meas tran ph1_stop   max v(ph1) from=1250n to=1300n
meas tran ph2_stop   max v(ph2) from=1250n to=1300n

* enables in the four cases of EN and READY
meas tran enb_idle_v   find v(enb)   at=150n
meas tran enh_idle_v   find v(enh)   at=150n
meas tran enhb_idle_v  find v(enhb)  at=150n
meas tran enb_wait_v   find v(enb)   at=450n
meas tran enh_wait_v   find v(enh)   at=450n
meas tran enhb_wait_v  find v(enhb)  at=450n
meas tran enb_run_v    find v(enb)   at=1150n
meas tran enh_run_v    find v(enh)   at=1150n
meas tran enhb_run_v   find v(enhb)  at=1150n
meas tran enb_off_v    find v(enb)   at=1290n
meas tran enh_off_v    find v(enh)   at=1290n
meas tran enhb_off_v   find v(enhb)  at=1290n

meas tran vpump_v      find v(vpump)   at=1150n
meas tran selh_high_v  find v(selh)    at=1150n
meas tran selhb_high_v find v(selhb)   at=350n
meas tran ready_enb_delay trig v(ready) val=$&pump_mid rise=1  targ v(enb)  val=$&mid      fall=1
meas tran ready_enh_delay trig v(ready) val=$&pump_mid rise=1  targ v(enh)  val=$&pump_mid rise=1
meas tran en_enh_off_delay trig v(en)   val=$&logic_mid fall=1 targ v(enh)  val=$&pump_mid fall=1
meas tran selh_delay   trig v(sel) val=$&logic_mid rise=1  targ v(selh) val=$&pump_mid rise=1

meas tran vpump_start_v  find v(vpump_s) at=1150n
meas tran enh_start_v    find v(enh_s)   at=1150n
meas tran enhb_start_v   find v(enhb_s)  at=150n
meas tran selh_start_v   find v(selh_s)  at=1150n
meas tran selhb_start_v  find v(selhb_s) at=350n
meas tran enh_start_delay  trig v(ready_s) val=$&pump_mid rise=1   targ v(enh_s)  val=$&start_mid rise=1
meas tran selh_start_delay trig v(sel_s)   val=$&logic_mid rise=1  targ v(selh_s) val=$&start_mid rise=1

* supply current over ten whole cycles
meas tran iin_q    avg i(vsup_q)  from=605n to=1105n
meas tran ipump_q  avg i(vpsup_q) from=605n to=1105n
meas tran iin_main avg i(vsup)    from=605n to=1105n

* worst of the four drivers and the two crossings
let gate_dead_time_ns = 1e9 * gap_ph1_rise
if gap_ph2_fall < gap_ph1_rise
  let gate_dead_time_ns = 1e9 * gap_ph2_fall
end
if 1e9 * gap_ph1_fall < gate_dead_time_ns
  let gate_dead_time_ns = 1e9 * gap_ph1_fall
end
if 1e9 * gap_ph2_rise < gate_dead_time_ns
  let gate_dead_time_ns = 1e9 * gap_ph2_rise
end
let gate_dead_max_ns = 1e9 * gap_ph1_rise
if gap_ph2_fall > gap_ph1_rise
  let gate_dead_max_ns = 1e9 * gap_ph2_fall
end
if 1e9 * gap_ph1_fall > gate_dead_max_ns
  let gate_dead_max_ns = 1e9 * gap_ph1_fall
end
if 1e9 * gap_ph2_rise > gate_dead_max_ns
  let gate_dead_max_ns = 1e9 * gap_ph2_rise
end
let gate_clear_ns = 1e9 * clear_ph1_rise
if 1e9 * clear_ph2_fall < gate_clear_ns
  let gate_clear_ns = 1e9 * clear_ph2_fall
end
if 1e9 * clear_ph1_fall < gate_clear_ns
  let gate_clear_ns = 1e9 * clear_ph1_fall
end
if 1e9 * clear_ph2_rise < gate_clear_ns
  let gate_clear_ns = 1e9 * clear_ph2_rise
end

let cross_rise_ns = 1e9 * cross_rise
let cross_fall_ns = 1e9 * cross_fall
let cross_gap_ns = abs(cross_rise_ns)
if abs(cross_fall_ns) > cross_gap_ns
  let cross_gap_ns = abs(cross_fall_ns)
end
let cross_rise_frac = cross_rise_v / vin_level
let cross_fall_frac = cross_fall_v / vin_level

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
let ph_wait_swing_v = ph1_wait
if ph2_wait < ph1_wait
  let ph_wait_swing_v = ph2_wait
end
let ph_stop_v = ph1_stop
if ph2_stop > ph1_stop
  let ph_stop_v = ph2_stop
end

let freq_mhz      = 1e-6 / ph1_period
let ready_enb_delay_ns  = 1e9 * ready_enb_delay
let ready_enh_delay_ns  = 1e9 * ready_enh_delay
let en_enh_off_delay_ns = 1e9 * en_enh_off_delay
let selh_delay_ns       = 1e9 * selh_delay
let enh_start_delay_ns  = 1e9 * enh_start_delay
let selh_start_delay_ns = 1e9 * selh_start_delay
let iq_ua         = -1e6 * iin_q
let through_ua    = 1e6 * through_avg
let through_peak_ua = 1e6 * through_peak
let ipump_ua      = -1e6 * ipump_q
let iin_loaded_ua = -1e6 * iin_main
let gap_ph1_rise_ns = 1e9 * gap_ph1_rise
let gap_ph1_fall_ns = 1e9 * gap_ph1_fall
let gap_ph2_rise_ns = 1e9 * gap_ph2_rise
let gap_ph2_fall_ns = 1e9 * gap_ph2_fall

echo "gate_dead_time_ns = $&gate_dead_time_ns"
echo "gate_dead_max_ns = $&gate_dead_max_ns"
echo "gap_ph1_rise_ns = $&gap_ph1_rise_ns"
echo "gap_ph1_fall_ns = $&gap_ph1_fall_ns"
echo "gap_ph2_rise_ns = $&gap_ph2_rise_ns"
echo "gap_ph2_fall_ns = $&gap_ph2_fall_ns"
echo "gate_clear_ns = $&gate_clear_ns"
echo "through_ua = $&through_ua"
echo "through_peak_ua = $&through_peak_ua"
echo "cross_rise_ns = $&cross_rise_ns"
echo "cross_fall_ns = $&cross_fall_ns"
echo "cross_gap_ns = $&cross_gap_ns"
echo "cross_rise_frac = $&cross_rise_frac"
echo "cross_fall_frac = $&cross_fall_frac"
echo "ph_rise_ns = $&ph_rise_ns"
echo "ph_fall_ns = $&ph_fall_ns"
echo "freq_mhz = $&freq_mhz"
echo "ph_high_v = $&ph_high_v"
echo "ph_idle_v = $&ph_idle_v"
echo "ph_wait_swing_v = $&ph_wait_swing_v"
echo "ph_stop_v = $&ph_stop_v"
echo "enb_idle_v = $&enb_idle_v"
echo "enh_idle_v = $&enh_idle_v"
echo "enhb_idle_v = $&enhb_idle_v"
echo "enb_wait_v = $&enb_wait_v"
echo "enh_wait_v = $&enh_wait_v"
echo "enhb_wait_v = $&enhb_wait_v"
echo "enb_run_v = $&enb_run_v"
echo "enh_run_v = $&enh_run_v"
echo "enhb_run_v = $&enhb_run_v"
echo "enb_off_v = $&enb_off_v"
echo "enh_off_v = $&enh_off_v"
echo "enhb_off_v = $&enhb_off_v"
echo "vpump_v = $&vpump_v"
echo "selh_high_v = $&selh_high_v"
echo "selhb_high_v = $&selhb_high_v"
echo "ready_enb_delay_ns = $&ready_enb_delay_ns"
echo "ready_enh_delay_ns = $&ready_enh_delay_ns"
echo "en_enh_off_delay_ns = $&en_enh_off_delay_ns"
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
