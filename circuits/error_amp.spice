*======================================================================
* error_amp.spice  two-stage Miller error amplifier on the pumped rail
*======================================================================

.subckt error_amp VPUMP GND INP INN OUT IBIAS ENH ENHB ENB SHDN V1

*---------------------------------------------------------------------
* Bias
*---------------------------------------------------------------------
xmnb0   IBIAS  IBIAS  GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=4    l=2   nf=2   ad=0.6    as=0.6    pd=5.2    ps=5.2

* The tail branch is source-degenerated, so its current rises about 25 %
* from -40 C to 125 C. This holds the pair's gm, and the loop UGF with it,
* inside its window at both slow corners.
xmnb1   PBIAS  IBIAS  BDEG   GND    sky130_fd_pr__nfet_g5v0d10v5  w=16   l=2   nf=4   ad=2.4    as=2.4    pd=18.4   ps=18.4
xrdeg   BDEG   GND    GND   sky130_fd_pr__res_high_po_0p35  l=34
xmpb0   PBIAS  PBIAS  VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=4    l=4   nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58

*---------------------------------------------------------------------
* Soft start
*---------------------------------------------------------------------
* A copy of IBIAS ramps REFSS at about 0.11 V/us from release, and a
* third input device beside the pair follows it until it passes VREF.
* The pair's tail follows the ramp, and the VREF device's gate-to-well
* charge then flows through the reference pin, so the ramp is slow and
* flat over temperature: 0.75 uA into 6.7 pF.
xmnss1  SSB    IBIAS  GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=2    l=2   nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpss1  SSB    SSB    VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=4    l=4   nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58
xmpss0  REFSS  SSB    VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=3    l=4   nf=1   ad=0.87   as=0.87   pd=6.58   ps=6.58
xcss1   REFSS  GND          sky130_fd_pr__cap_mim_m3_1      w=28.4  l=28.4
xcss2   REFSS  GND          sky130_fd_pr__cap_mim_m3_1      w=28.4  l=28.4
xcss3   REFSS  GND          sky130_fd_pr__cap_mim_m3_1      w=28.4  l=28.4
xcss4   REFSS  GND          sky130_fd_pr__cap_mim_m3_1      w=28.4  l=28.4
xmnss   REFSS  ENB    GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

*---------------------------------------------------------------------
* First stage
*---------------------------------------------------------------------
* tail 8 uA at 27 C, four times the bias branch
xmtail  TAIL   PBIAS  VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=16   l=4   nf=4   ad=2.4    as=2.4    pd=18.4   ps=18.4

* 400 um2 a device for offset. The wells sit on the tail: with them on
* VPUMP the tail followed the pumped rail by body effect, and the pair's
* gate capacitance fed that into the soft-start node.
xmp1    V1     INP    TAIL   TAIL   sky130_fd_pr__pfet_g5v0d10v5  w=200  l=2   nf=8   ad=30     as=30     pd=204.8  ps=204.8
xmp2    MIR    INN    TAIL   TAIL   sky130_fd_pr__pfet_g5v0d10v5  w=200  l=2   nf=8   ad=30     as=30     pd=204.8  ps=204.8

* soft-start input, one finger of the pair; off once REFSS passes VREF
xmpss   V1     REFSS  TAIL   TAIL   sky130_fd_pr__pfet_g5v0d10v5  w=25   l=2   nf=1   ad=7.25   as=7.25   pd=50.58  ps=50.58

* long mirror, gm about 0.4 of the pair's
xmn1    MIR    MIR    GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=8    l=6   nf=1   ad=2.32   as=2.32   pd=16.58  ps=16.58
xmn2    V1     MIR    GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=8    l=6   nf=1   ad=2.32   as=2.32   pd=16.58  ps=16.58

*---------------------------------------------------------------------
* Replica branch
*---------------------------------------------------------------------
* one finger of the second-stage PMOS and half the mirror device,
* each near its own current density at 2 uA
xmprep  REPP   REPP   VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=10   l=1   nf=1   ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpsw   REPP   ENHB   REPT   VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=4    l=0.5 nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58
xrrep1  REPT   REP1   GND   sky130_fd_pr__res_high_po_0p35  l=142
xrrep2  REP1   REP2   GND   sky130_fd_pr__res_high_po_0p35  l=142
xrrep3  REP2   REP3   GND   sky130_fd_pr__res_high_po_0p35  l=142
xrrep4  REP3   REPN   GND   sky130_fd_pr__res_high_po_0p35  l=142
* C_REP gives the replica current the zero of R_LS C_LS, so the shift
* keeps following VPUMP in phase at 10 kHz and V1 need not move. It sits
* on REPP: across the switch's far side it made the held-clock transient
* stall at ss_cold.
xcrep1  REPP   REPN         sky130_fd_pr__cap_mim_m3_1      w=22.4  l=22.4
xcrep2  REPP   REPN         sky130_fd_pr__cap_mim_m3_1      w=22.4  l=22.4
xcrep3  REPP   REPN         sky130_fd_pr__cap_mim_m3_1      w=22.4  l=22.4
xcrep4  REPP   REPN         sky130_fd_pr__cap_mim_m3_1      w=22.4  l=22.4
xmnrep  REPN   REPN   GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=4    l=6   nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58

*---------------------------------------------------------------------
* Level shift
*---------------------------------------------------------------------
* The source is mirrored through a long PMOS pair rather than from the
* one-finger replica PMOS, because the source-sink mismatch current
* lands on V1 and reads as input offset.
xmnlh   LSP    REPN   GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=4    l=6   nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58
xmplh   LSP    LSP    VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=6    l=6   nf=1   ad=1.74   as=1.74   pd=12.58  ps=12.58
xmpls   G2     LSP    VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=6    l=6   nf=1   ad=1.74   as=1.74   pd=12.58  ps=12.58
xmnls   V1     REPN   GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=4    l=6   nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58

* The switch opens R_LS when disabled, because G2 is then held at VPUMP
* and V1 on the mirror's gate. It matches the switch in series with R_REP.
xmpsls  G2     ENHB   LST    VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=4    l=0.5 nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58
xrls1   LST    LS1    GND   sky130_fd_pr__res_high_po_0p35  l=142
xrls2   LS1    LS2    GND   sky130_fd_pr__res_high_po_0p35  l=142
xrls3   LS2    LS3    GND   sky130_fd_pr__res_high_po_0p35  l=142
xrls4   LS3    LS4    GND   sky130_fd_pr__res_high_po_0p35  l=142
* R_LS is 21 % above R_REP, because the replica's diodes take about 15 %
* of each VPUMP step and the shift must follow the running pump's 2 VIN
* whole. V1 then sits about 0.2 V below the mirror's VGS, which costs up to
* 2 mV of systematic offset.
xrls5   LS4    V1     GND   sky130_fd_pr__res_high_po_0p35  l=121
* C_LS is several times the Miller-loaded G2 node, so G2 follows V1
* without a dip, and the R_LS C_LS corner sits near 0.1 MHz.
xcls1   G2     V1           sky130_fd_pr__cap_mim_m3_1      w=17.91  l=17.91
xcls2   G2     V1           sky130_fd_pr__cap_mim_m3_1      w=17.91  l=17.91
xcls3   G2     V1           sky130_fd_pr__cap_mim_m3_1      w=17.91  l=17.91
xcls4   G2     V1           sky130_fd_pr__cap_mim_m3_1      w=17.91  l=17.91

*---------------------------------------------------------------------
* Second stage
*---------------------------------------------------------------------
* moderate inversion for gm2 of 550 uS or more at 45 uA
xmp3    OUT    G2     VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=200  l=1   nf=20  ad=30     as=30     pd=212    ps=212
xmn3    OUT    IBIAS  GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=90   l=2   nf=18  ad=13.5   as=13.5   pd=100.8  ps=100.8

*---------------------------------------------------------------------
* Compensation
*---------------------------------------------------------------------
* Cc of 4.6 pF and Rz of 20 kOhm (zero near 1.7 MHz) hold 45 degrees at
* no load, ff_hot, where the output pole falls below the crossing once
* the shift tracks VPUMP whole. A larger Rz buys more there but leaves
* under 10 dB of gain margin at ss_cold, 10 to 50 mA.
xcc1    OUT    CZ           sky130_fd_pr__cap_mim_m3_1      w=23.4  l=23.4
xcc2    OUT    CZ           sky130_fd_pr__cap_mim_m3_1      w=23.4  l=23.4
xcc3    OUT    CZ           sky130_fd_pr__cap_mim_m3_1      w=23.4  l=23.4
xcc4    OUT    CZ           sky130_fd_pr__cap_mim_m3_1      w=23.4  l=23.4
xrz     CZ     V1     GND   sky130_fd_pr__res_high_po_0p69  l=41

*---------------------------------------------------------------------
* Power down
*---------------------------------------------------------------------
* PBIAS has no pull-up: the bias, tail and soft-start source run while
* EN is high, and SHDN stops them through IBIAS. A tail that started at
* release rose 0.75 V in 0.3 us and kicked the VREF pin 25 mV through
* the pair's gate, against the pump-ready detector's 40 mV of margin.
xmpoff2 LSP    ENH    VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmpoff3 G2     ENH    VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* IBIAS is shorted only while EN is low: the current limit and the
* dummy load of the pump-ready handover mirror it while not ready.
xmnoff1 IBIAS  SHDN   GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmnoff2 REPN   ENB    GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* V1 rests on the mirror's gate, its running level, while disabled: pulled
* to ground it rose 0.6 V after release and kicked the VREF pin through the
* pair's gate-drain capacitance.
xmnoff3 V1     ENB    MIR    GND    sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* gate pull-down
xmnoff4 OUT    ENB    GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=4    l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

.ends error_amp
