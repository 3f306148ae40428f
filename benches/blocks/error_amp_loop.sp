* error_amp_loop: phase margin of the amplifier's loop through the pass device

.param vpump_set = {2*vdd - 0.35}
.param iload_set = 0.1m
.param vrange    = 1.2

* Divider lengths hold 37.5 kOhm in total and 0.6 V at the tap for either
* range. The 0p69 segment measures 471 Ohm/um plus 525 Ohm of ends.
.param ltop      = {(37.5k*(1 - 0.6/vrange)/3 - 525)/471}
.param lbottom   = {(37.5k*(0.6/vrange)/2 - 525)/471}

*--- supplies and enables
vpsrc   vps      0        {vpump_set}
rpump   vps      vpump    100
cpump   vpump    0        200p
venh    enh      0        {vpump_set}
venhb   enhb     0        0
venb    enb      0        0
vref    ref_src  0        0.6
rref    ref_src  inp      10k
ibias   0        ibias    2u

*--- amplifier, pass device and load
xea     vpump  0  inp  inn  gate  ibias  enh  enhb  enb  0  v1  error_amp
vin     vin_src  0        {vdd}
rin     vin_src  vin      0.2
* The pass transistor comes from the kit, sized as the pass_device cell,
* because a bench cell with no layout would hold the row to the schematic.
xpass   vin  gate  vout  0  sky130_fd_pr__nfet_05v0_nvt  w=16000  l=0.9  nf=160
+ ad=2400  as=2400  pd=16096  ps=16096
cout    vout     0        200p
iload   vout     0        {iload_set}

*--- feedback divider
xrd1    vout     fb1      0  sky130_fd_pr__res_high_po_0p69  l={ltop}
xrd2    fb1      fb2      0  sky130_fd_pr__res_high_po_0p69  l={ltop}
xrd3    fb2      fb       0  sky130_fd_pr__res_high_po_0p69  l={ltop}
xrd4    fb       fb3      0  sky130_fd_pr__res_high_po_0p69  l={lbottom}
xrd5    fb3      0        0  sky130_fd_pr__res_high_po_0p69  l={lbottom}

*--- loop break, closed at DC and open for AC from 0.1 Hz up
lbreak  fb       inn      1e9
cinj    inn      acin     1
vac     acin     0        dc 0 ac 1

.control
set noaskquit
let pm_worst = 360

foreach range 1.2 1.5
  alterparam vrange = $range
  reset
  foreach load 0.1m 25m 50m
    alter iload dc = $load
    ac dec 40 0.1 1e9
    let tloop = -v(fb)/v(inn)
    let tmag  = abs(tloop)
    let tph   = 180/pi*cph(tloop)
    * the highest downward 0 dB crossing sets the margin
    meas ac ugf when tmag=1 fall=last
    meas ac phu find tph at=ugf
    let pm = 180 + phu
    let pm = pm - 360*floor((pm + 180)/360)
    let ugf_mhz = ugf/1e6
    echo "range $range V, load $load A: ugf $&ugf_mhz MHz, phase margin $&pm deg"
    if pm < pm_worst
      let pm_worst = pm
    end
    destroy all
  end
end

echo "loop_pm_deg = $&pm_worst"
.endc

.end
