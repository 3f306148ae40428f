* error_amp: operating point, loop gain, output swing and start-up

.param vpump_set = {2*vdd - 0.35}
.param iload_set = 25m
.param vrange    = 1.5

* Divider lengths hold 37.5 kOhm in total and 0.6 V at the tap for either
* range. The 0p69 segment measures 471 Ohm/um plus 525 Ohm of ends.
.param ltop      = {(37.5k*(1 - 0.6/vrange)/3 - 525)/471}
.param lbottom   = {(37.5k*(0.6/vrange)/2 - 525)/471}

*--- supplies and inputs
vpsrc   vps      0        {vpump_set}
rpump   vps      vpump    100
cpump   vpump    0        200p
viq     vpump    vpump_ea 0

venh    enh_src  0        dc {vpump_set}  pwl(0 0 1u 0 1.01u {vpump_set})
venhb   enhb_src 0        dc 0            pwl(0 {vpump_set} 1u {vpump_set} 1.01u 0)
venb    enb_src  0        dc 0            pwl(0 {vdd} 1u {vdd} 1.01u 0)
renh    enh_src  enh      1k
renhb   enhb_src enhb     1k
renb    enb_src  enb      1k

vref    ref_src  0        0.6
rref    ref_src  inp      10k

ibias   0        ibias    2u
ribias  ibias    0        100meg

*--- amplifier
xea     vpump_ea 0  inp  inn  gate  ibias  enh  enhb  enb  0  v1  error_amp

*--- pass device and load
vin     vin_src  0        {vdd}
rin     vin_src  vin      0.2
xpass   vin  gate  vout  0  vin  pass_device
cout    vout     0        200p
iload   vout     0        {iload_set}

* resistive load for the start-up run, switched in by rstart
rload   vout     rlmid    {vrange/iload_set}
rstart  rlmid    0        1e12

*--- feedback divider, 0.6 V over the range
xrd1    vout     fb1      0  sky130_fd_pr__res_high_po_0p69  l={ltop}
xrd2    fb1      fb2      0  sky130_fd_pr__res_high_po_0p69  l={ltop}
xrd3    fb2      fb       0  sky130_fd_pr__res_high_po_0p69  l={ltop}
xrd4    fb       fb3      0  sky130_fd_pr__res_high_po_0p69  l={lbottom}
xrd5    fb3      0        0  sky130_fd_pr__res_high_po_0p69  l={lbottom}

*--- loop break, AC only
* 1 GH and 1 F close the loop at DC and open it for AC from 0.1 Hz up
lbreak  fb       fbl      1e9
vofs    fbl      inn      0
cinj    inn      acin     1
vac     acin     0        dc 0 ac 1

.control
set noaskquit

* closed-loop operating point
op
let vout_v  = v(vout)
let v1_v    = v(v1)
let vtail   = v(xea.tail)
let vdsat_n = @m.xea.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vdsat_p = @m.xea.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let v1_margin_low_mv  = 1000*(v1_v - vdsat_n)
let v1_margin_high_mv = 1000*(vtail - vdsat_p - v1_v)
let gm2_us  = 1e6*@m.xea.xmp3.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm1_us  = 1e6*@m.xea.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gmm_us  = 1e6*@m.xea.xmn2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let iq_ua   = 1e6*i(viq)
let vos_mv  = 1000*(v(inn) - v(inp))
let vpump_v = v(vpump_ea)
let gate_v  = v(gate)
let g2_v    = v(xea.g2)
let shift_v = v(xea.g2) - v(v1)
let irep_ua = 1e6*@m.xea.xmnrep.msky130_fd_pr__nfet_g5v0d10v5[id]
let i2_ua   = 1e6*@m.xea.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "vout_v = $&vout_v"
echo "vpump_v = $&vpump_v"
echo "gate_v = $&gate_v"
echo "v1_v = $&v1_v"
echo "g2_v = $&g2_v"
echo "shift_v = $&shift_v"
echo "v1_margin_low_mv = $&v1_margin_low_mv"
echo "v1_margin_high_mv = $&v1_margin_high_mv"
echo "gm1_us = $&gm1_us"
echo "gm_mirror_us = $&gmm_us"
echo "gm2_us = $&gm2_us"
echo "irep_ua = $&irep_ua"
echo "istage2_ua = $&i2_ua"
echo "iq_ua = $&iq_ua"
echo "vos_mv = $&vos_mv"

* open loop, broken at INN
ac dec 40 0.1 1e9
let tloop = -v(fb)/v(inn)
let tmag  = abs(tloop)
let tph   = 180/pi*cph(tloop)
let aamp  = abs(v(gate)/v(inn))
let a0_db = 20*log10(aamp[0])
meas ac ugf when tmag=1 fall=1
let loop_ugf_mhz = ugf/1e6
meas ac phu find tph at=ugf
let loop_pm_deg = 180 + phu
meas ac t20k find tmag at=20k
let gbw_mhz = t20k*20e3/1e6
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "loop_pm_deg = $&loop_pm_deg"

* output swing, INN held 0.6 V below FB
alter vofs dc = 0.6
op
let out_max_v = v(gate)
let out_headroom_mv = 1000*(v(vpump_ea) - v(gate))
echo "out_max_v = $&out_max_v"
echo "out_headroom_mv = $&out_headroom_mv"
alter vofs dc = 0

* start-up from enable at 1 us, loop closed, resistive load
alter lbreak = 1e-12
alter cinj = 1e-18
alter iload dc = 0
alter rstart = 1m
tran 5n 16u
meas tran iq_off avg i(viq) from=0.5u to=0.95u
let iq_off_ua = 1e6*iq_off
meas tran vfin find v(vout) at=16u
meas tran vpeak max v(vout) from=1u to=16u
let overshoot_pct = 100*(vpeak/vfin - 1)
let err = abs(v(vout)/vfin - 1)
let k = length(err) - 1
while k > 0
  if err[k] > 0.02
    break
  end
  let k = k - 1
end
let settle_us = 1e6*time[k] - 1
echo "iq_off_ua = $&iq_off_ua"
echo "vout_final_v = $&vfin"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_us = $&settle_us"
.endc

.end
