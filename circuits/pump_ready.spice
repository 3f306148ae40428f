*======================================================================
* pump_ready.spice  pumped-rail ready detector with hysteresis
*======================================================================

* VIN is not connected: the detector runs from VPUMP alone, so READY
* does not depend on VIN at any level.
.subckt pump_ready VIN VPUMP GND VREF READY IBIAS

*---------------------------------------------------------------------
* Divider
*---------------------------------------------------------------------
* 41 equal units of 139.6 kOhm, 5.8 MOhm in all (0.57 uA at 3.3 V). Equal
* units keep the ratio over the resistor corners and cancel the voltage
* coefficient of the poly. 9 of 41 units below the tap: 0.6 V at 2.73 V.
xrt1    VPUMP      top1       GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt2    top1       top2       GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt3    top2       top3       GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt4    top3       top4       GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt5    top4       top5       GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt6    top5       top6       GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt7    top6       top7       GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt8    top7       top8       GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt9    top8       top9       GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt10   top9       top10      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt11   top10      top11      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt12   top11      top12      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt13   top12      top13      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt14   top13      top14      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt15   top14      top15      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt16   top15      top16      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt17   top16      top17      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt18   top17      top18      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt19   top18      top19      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt20   top19      top20      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt21   top20      top21      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt22   top21      top22      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt23   top22      top23      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt24   top23      top24      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt25   top24      top25      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt26   top25      top26      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt27   top26      top27      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt28   top27      top28      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt29   top28      top29      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt30   top29      top30      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt31   top30      top31      GND  sky130_fd_pr__res_high_po_0p35  l=125
xrt32   top31      tap        GND  sky130_fd_pr__res_high_po_0p35  l=125

xrb1    tap        bottom1    GND  sky130_fd_pr__res_high_po_0p35  l=125
xrb2    bottom1    bottom2    GND  sky130_fd_pr__res_high_po_0p35  l=125
xrb3    bottom2    bottom3    GND  sky130_fd_pr__res_high_po_0p35  l=125
xrb4    bottom3    bottom4    GND  sky130_fd_pr__res_high_po_0p35  l=125
xrb5    bottom4    bottom5    GND  sky130_fd_pr__res_high_po_0p35  l=125
xrb6    bottom5    bottom6    GND  sky130_fd_pr__res_high_po_0p35  l=125
xrb7    bottom6    bottom7    GND  sky130_fd_pr__res_high_po_0p35  l=125
xrb8    bottom7    bottom8    GND  sky130_fd_pr__res_high_po_0p35  l=125
xrb9    bottom8    hold       GND  sky130_fd_pr__res_high_po_0p35  l=125

* The MIM across the upper string matches the tap's own capacitance
* (pair gate and poly) in ratio, so the tap follows VPUMP without the
* 0.1 us lag of the bare string.
xctop   VPUMP      tap        sky130_fd_pr__cap_mim_m3_1  w=4.5  l=4.5

*---------------------------------------------------------------------
* Hysteresis
*---------------------------------------------------------------------
* 0.78 of a unit, shorted while READY is low: the tap rises 6.6 % when
* READY goes high, which sets the trip 0.16 V below the release.
xrh     hold       GND        GND  sky130_fd_pr__res_high_po_0p35  l=97
xmsw    hold       ready_bar  GND      GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

*---------------------------------------------------------------------
* Tail
*---------------------------------------------------------------------
* No bias input is available, so three long PMOS with grounded gates
* set the tail, 0.25 uA near the levels and 0.5 uA at 3.3 V. They need no
* start-up and carry no current until VPUMP passes their threshold.
xmt1    source1    GND        VPUMP    VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xmt2    source2    GND        source1  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xmt3    tail       GND        source2  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42

*---------------------------------------------------------------------
* Input pair
*---------------------------------------------------------------------
* Wells on the tail. 64 um2 a device for offset, at most 65 fF on VREF.
xmp1    left       VREF       tail     tail   sky130_fd_pr__pfet_g5v0d10v5  w=16    l=4    ad=4.64   as=4.64   pd=32.58  ps=32.58
xmp2    right      tap        tail     tail   sky130_fd_pr__pfet_g5v0d10v5  w=16    l=4    ad=4.64   as=4.64   pd=32.58  ps=32.58

* Diode loads in strong inversion, so that their mismatch counts less
* than the pair's. Below the release the tap side carries most of the
* tail, so right comes up first during power-up and holds stage2 low.
xmn1    left       left       GND      GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xmn2    right      right      GND      GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42

*---------------------------------------------------------------------
* Output mirrors
*---------------------------------------------------------------------
* stage2 takes four times each side's current, up from left through the
* PMOS mirror and down from right. The 4:1 ratios combine a 2:1 length
* step with two units on the NMOS side and a 4:1 length step on the
* PMOS side. A 4:1 length step on both sides moved the levels 30 mV
* at ss_hot.
xmn3    pmirror    left       GND      GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xmp3    pmirror    pmirror    VPUMP    VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmp4    stage2     pmirror    VPUMP    VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=5    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmn4a   stage2     right      GND      GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=10   ad=0.122  as=0.122  pd=1.42   ps=1.42
xmn4b   stage2     right      GND      GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=10   ad=0.122  as=0.122  pd=1.42   ps=1.42

* During power-up every current here is below a nA and stage2 follows
* the capacitive divide between VPUMP and GND. Without this MIM it rose
* past the inverter threshold as the pair turned on.
xcs2    stage2     GND        sky130_fd_pr__cap_mim_m3_1  w=2  l=2

*---------------------------------------------------------------------
* Output buffer
*---------------------------------------------------------------------
* Long NMOS raises the first threshold, so a floating stage2 leaves
* ready_bar high.
xmi1p   ready_bar  stage2     VPUMP    VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
xmi1n   ready_bar  stage2     GND      GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2    ad=0.122  as=0.122  pd=1.42   ps=1.42
xmi2p   READY      ready_bar  VPUMP    VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmi2n   READY      ready_bar  GND      GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* holds ready_bar at VPUMP during power-up
xcrb    VPUMP      ready_bar  sky130_fd_pr__cap_mim_m3_1  w=2.2  l=2.2

*---------------------------------------------------------------------
* Dummy load
*---------------------------------------------------------------------
* Draws from VPUMP what the amplifier adds at release, until READY, so
* the pump reaches the release already loaded and does not droop into
* the trip. The mirror is 25 times the amplifier's bias diode, which is
* its enabled current less the 10 to 14 uA it draws while waiting. SHDN
* shorts IBIAS while EN is low, which turns it off. The switch on
* ready_bar doubles as the mirror's cascode.
xmdsw   VPUMP      ready_bar  dummy    GND    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58
xmd     dummy      IBIAS      GND      GND    sky130_fd_pr__nfet_g5v0d10v5  w=100   l=2     nf=50 ad=15     as=15     pd=130    ps=130

* wire estimate
cwtap   tap        GND        5f
* wire estimate
cwready READY      GND        10f

.ends pump_ready
