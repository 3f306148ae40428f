*======================================================================
* current_limit.spice  output current limit from the load sense
*======================================================================

.subckt current_limit VIN VPUMP GND SNS IBIAS LIM

*---------------------------------------------------------------------
* Sense and reference drops
*---------------------------------------------------------------------
* R_S is eight strips in parallel, so that the heads, which have no
* temperature coefficient in the kit, are about as small a share of it as
* of R_REF and the ratio of the two holds over temperature.
xrs1    VIN    SNS    GND  sky130_fd_pr__res_high_po_5p73  l=12
xrs2    VIN    SNS    GND  sky130_fd_pr__res_high_po_5p73  l=12
xrs3    VIN    SNS    GND  sky130_fd_pr__res_high_po_5p73  l=12
xrs4    VIN    SNS    GND  sky130_fd_pr__res_high_po_5p73  l=12
xrs5    VIN    SNS    GND  sky130_fd_pr__res_high_po_5p73  l=12
xrs6    VIN    SNS    GND  sky130_fd_pr__res_high_po_5p73  l=12
xrs7    VIN    SNS    GND  sky130_fd_pr__res_high_po_5p73  l=12
xrs8    VIN    SNS    GND  sky130_fd_pr__res_high_po_5p73  l=12

* 1 uA, one finger of the bias diode
xrref   VIN    REF    GND  sky130_fd_pr__res_high_po_0p35  l=100
xmnref  REF    IBIAS  GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=2    l=2    nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58

*---------------------------------------------------------------------
* Comparator
*---------------------------------------------------------------------
xmntail TAIL   IBIAS  GND    GND    sky130_fd_pr__nfet_g5v0d10v5  w=2    l=2    nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
xmn1    DA     SNS    TAIL   GND    sky130_fd_pr__nfet_g5v0d10v5  w=20   l=2    nf=4   ad=3      as=3      pd=22.4   ps=22.4
xmn2    DB     REF    TAIL   GND    sky130_fd_pr__nfet_g5v0d10v5  w=20   l=2    nf=4   ad=3      as=3      pd=22.4   ps=22.4

* C_FF pulls the tail down with SNS at the start of a short, so that MN2
* conducts far more than the tail current for some tens of ns. Without it
* the second stage restores GATE within 50 ns of the short, and the pass
* device carries 1.6 A or more until the limit slews GATE down.
xcff    SNS    TAIL         sky130_fd_pr__cap_mim_m3_1      w=20    l=20

* MPTH returns MN1's current to DB, so that MPD carries only the excess
* of MN2 over MN1, and none below the limit.
xmpa    DA     DA     VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=8    l=4    nf=1   ad=2.32   as=2.32   pd=16.58  ps=16.58
xmpth   DB     DA     VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=8    l=4    nf=1   ad=2.32   as=2.32   pd=16.58  ps=16.58

*---------------------------------------------------------------------
* Output into V1
*---------------------------------------------------------------------
* short devices, so that DB falls fast
xmpd    DB     DB     VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmpo    LIM    DB     VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=24   l=0.5  nf=24  ad=3.6    as=3.6    pd=38.4   ps=38.4

.ends current_limit
