* model pass device: small-signal admittances, load capacitance, gate drive

*--- admittances at the operating point
* One copy for each driven terminal; the current into VOUT is read.
vdg      drain_g       0       {vin_op}
vgg      gate_g        0       dc {vgate_op} ac 1
vsg      source_g      0       {vout_op}
xgate    drain_g gate_g source_g 0 drain_g  pass_device
vdrive   drain_d       0       dc {vin_op} ac 1
vgd      gate_d        0       {vgate_op}
vsd      source_d      0       {vout_op}
xdrain   drain_d gate_d source_d 0 drain_d  pass_device
vds      drain_s       0       {vin_op}
vgs      gate_s        0       {vgate_op}
vss      source_s      0       dc {vout_op} ac 1
xsource  drain_s gate_s source_s 0 drain_s  pass_device

*--- load capacitor
vcload   load          0       dc {vout_op} ac 1
xcload   load          0       sky130_fd_pr__cap_mim_m3_1  w={load_w}  l={load_l}

*--- gate voltage against current and VIN, VOUT held
vsweep_d drain_sweep   0       {vin_op}
vsweep_g gate_sweep    0       {vgate_op}
vsweep_s source_sweep  0       {vout_op}
xsweep   drain_sweep gate_sweep source_sweep 0 drain_sweep  pass_device

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1k 10meg
wrdata pass_ac.dat i(vsg) i(vsd) i(vss) i(vcload)
dc vsweep_g 0.5 3.5 2m vsweep_d 1.62 2.01 30m
wrdata pass_dc.dat i(vsweep_s)
.endc
