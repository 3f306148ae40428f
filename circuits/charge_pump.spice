*======================================================================
* charge_pump.spice  cross-coupled charge-pump voltage doubler
*======================================================================

.subckt charge_pump VIN PH1 PH2 VPUMP GND ENB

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
xmn1  T1     T2     VIN    PWELL  sky130_fd_pr__nfet_g5v0d10v5  w=10    l=0.5         ad=2.9    as=2.9    pd=20.58  ps=20.58
xmn2  T2     T1     VIN    PWELL  sky130_fd_pr__nfet_g5v0d10v5  w=10    l=0.5         ad=2.9    as=2.9    pd=20.58  ps=20.58

*---------------------------------------------------------------------
* P-well selector
*---------------------------------------------------------------------
* The isolated p-well follows the lower top plate, so the plates can
* rest near ground while idle without forward-biasing the precharge
* drains. The native pull-down holds the well low while ENB is high,
* down to a VIN of about 0.3 V on a power-up ramp.
xmc1  PWELL  T2     T1     PWELL  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xmc2  PWELL  T1     T2     PWELL  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xmw1  PWELL  ENB    GND    GND    sky130_fd_pr__nfet_05v0_nvt   w=0.42  l=4           ad=0.122  as=0.122  pd=1.42   ps=1.42

* Below about 1.2 V of VIN the clock generator cannot drive ENB, and the
* deep n-well's capacitance lifted the floating p-well 0.6 V above the
* plates on a power-up ramp at ss_cold. This capacitor divides that down.
xcpw  PWELL  GND    sky130_fd_pr__cap_mim_m3_1  w=22  l=22

*---------------------------------------------------------------------
* Deep n-well
*---------------------------------------------------------------------
* Deep n-well on VIN, p-well 14 x 12 um, deep n-well 20 x 18 um.
* The kit's pw2dn diode has 900e-12 Ohm divided by its area in series
* with the anode, a few pOhm here, and the transient stalls once that
* anode is on a node other than a supply. Its zero-bias capacitance
* stands in for it. PWELL stays below VIN, or at most 0.2 V above it,
* where the junction current is negligible.
cdpw  PWELL  VIN    85f
xddn  GND    VIN    sky130_fd_pr__model__parasitic__diode_ps2dn  area=360  perim=76

*---------------------------------------------------------------------
* Output pair
*---------------------------------------------------------------------
xmp1  T1     T2     VPUMP  NWELL  sky130_fd_pr__pfet_g5v0d10v5  w=36    l=0.5  nf=2   ad=5.4    as=5.4    pd=37.2   ps=37.2
xmp2  T2     T1     VPUMP  NWELL  sky130_fd_pr__pfet_g5v0d10v5  w=36    l=0.5  nf=2   ad=5.4    as=5.4    pd=37.2   ps=37.2

*---------------------------------------------------------------------
* N-well selector
*---------------------------------------------------------------------
* The shared n-well follows the boosted plate and holds VPUMP while
* both plates are low. The plate switches are three times wider than
* the VPUMP switches, so that the well keeps up with a plate that rises
* a volt above VPUMP in the first cycles of a start-up.
xma1  NWELL  T2     T1     NWELL  sky130_fd_pr__pfet_g5v0d10v5  w=3     l=0.5         ad=0.87   as=0.87   pd=6.58   ps=6.58
xma2  NWELL  T1     T2     NWELL  sky130_fd_pr__pfet_g5v0d10v5  w=3     l=0.5         ad=0.87   as=0.87   pd=6.58   ps=6.58
xmb1  NWELL  T1     VPUMP  NWELL  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xmb2  NWELL  T2     VPUMP  NWELL  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58

*---------------------------------------------------------------------
* Plate equalizer
*---------------------------------------------------------------------
* Without it the output pair latches one plate at VPUMP while idle, and
* a first phase edge on the other plate then forward-biases that
* plate's drains into the n-well by 0.4 to 0.5 V. It conducts only
* while ENB is high and a plate is below VIN, and it moves little charge
* between the plates within a clock period.
xme1  T1     ENB    T2     GND    sky130_fd_pr__nfet_05v0_nvt   w=1     l=2           ad=0.29   as=0.29   pd=2.58   ps=2.58

*---------------------------------------------------------------------
* Idle holds
*---------------------------------------------------------------------
* Native followers on ENB. The VPUMP hold conducts only from VIN into
* VPUMP and cuts off once the pump lifts VPUMP above VIN, so it can stay
* on until the detector releases ENB. Its reverse leakage at ff_hot is
* below 0.1 nA with ENB low.
xmh1  VIN    ENB    VPUMP  GND    sky130_fd_pr__nfet_05v0_nvt   w=100   l=1    nf=2   ad=15     as=15     pd=101.2  ps=101.2
xmh2  VIN    ENB    NWELL  GND    sky130_fd_pr__nfet_05v0_nvt   w=2     l=1           ad=0.58   as=0.58   pd=4.58   ps=4.58

* plate pull-downs
xmh3  T1     ENB    GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=20          ad=0.122  as=0.122  pd=1.42   ps=1.42
xmh4  T2     ENB    GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=20          ad=0.122  as=0.122  pd=1.42   ps=1.42

*---------------------------------------------------------------------
* Reservoir
*---------------------------------------------------------------------
* 115 pF nominal, 102 pF at the low cap corner
xcres  VPUMP  GND  sky130_fd_pr__cap_mim_m3_1  w=240  l=240

*---------------------------------------------------------------------
* Parasitics
*---------------------------------------------------------------------
* plate parasitic estimate
cpt1  T1     GND  0.34p
* plate parasitic estimate
cpt2  T2     GND  0.34p
* plate parasitic estimate
cpb1  PH1    GND  0.34p
* plate parasitic estimate
cpb2  PH2    GND  0.34p
* n-well to substrate estimate (the kit has no ps2nw model here)
cnw   NWELL  GND  60f

.ends charge_pump
