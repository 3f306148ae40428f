*======================================================================
* charge_pump.spice  cross-coupled charge-pump voltage doubler
*======================================================================

.subckt charge_pump VIN PH1 PH2 VPUMP GND

*---------------------------------------------------------------------
* Flying capacitors
*---------------------------------------------------------------------
* 6.8 pF each. The m3 plate (c1) faces PH, so its substrate
* capacitance loads the clock driver and not the top plate.
xcf1  T1  PH1  sky130_fd_pr__cap_mim_m3_1  w=58  l=58
xcf2  T2  PH2  sky130_fd_pr__cap_mim_m3_1  w=58  l=58

*---------------------------------------------------------------------
* Precharge pair
*---------------------------------------------------------------------
* Bodies on VIN in an isolated p-well (deep n-well on VPUMP). With the
* body on GND the source-body bias lifts the threshold above the 1.3 V
* of gate drive left at ss and cold, and the pump stalls.
xmn1  T1  T2  VIN  VIN  sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5
+ ad=2.9  as=2.9  pd=20.58  ps=20.58
xmn2  T2  T1  VIN  VIN  sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5
+ ad=2.9  as=2.9  pd=20.58  ps=20.58

*---------------------------------------------------------------------
* Output pair
*---------------------------------------------------------------------
* Both PMOS conduct back from VPUMP into the low top plates during the
* phase dead time. Widening them beyond 30 um buys little output and
* costs that reverse charge.
xmp1  T1  T2  VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=30  l=0.5  nf=2
+ ad=4.5  as=4.5  pd=31.2  ps=31.2
xmp2  T2  T1  VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=30  l=0.5  nf=2
+ ad=4.5  as=4.5  pd=31.2  ps=31.2

*---------------------------------------------------------------------
* Reservoir
*---------------------------------------------------------------------
* 115 pF nominal, 102 pF at the low cap corner
xcres  VPUMP  GND  sky130_fd_pr__cap_mim_m3_1  w=240  l=240

*---------------------------------------------------------------------
* Parasitics
*---------------------------------------------------------------------
* plate parasitic estimate
cpt1  T1   GND  0.34p
* plate parasitic estimate
cpt2  T2   GND  0.34p
* plate parasitic estimate
cpb1  PH1  GND  0.34p
* plate parasitic estimate
cpb2  PH2  GND  0.34p

.ends charge_pump
