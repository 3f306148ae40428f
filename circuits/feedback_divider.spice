*======================================================================
* feedback_divider.spice  range divider with switched tap
*======================================================================

.subckt feedback_divider SENSE FB SELH SELHB GND

*---------------------------------------------------------------------
* String
*---------------------------------------------------------------------
* Ten equal units of 3.75 kOhm: 37.5 kOhm keeps 32 to 40 uA of minimum
* load for the no-load output pole. Units 5.73 um wide hold the ratio
* mismatch near 0.1 % a unit.
xr10  SENSE  tap9   GND  sky130_fd_pr__res_high_po_5p73  l=65
xr9   tap9   tap8   GND  sky130_fd_pr__res_high_po_5p73  l=65
xr8   tap8   tap7   GND  sky130_fd_pr__res_high_po_5p73  l=65
xr7   tap7   tap6   GND  sky130_fd_pr__res_high_po_5p73  l=65
xr6   tap6   tap5   GND  sky130_fd_pr__res_high_po_5p73  l=65
xr5   tap5   tap4   GND  sky130_fd_pr__res_high_po_5p73  l=65
xr4   tap4   tap3   GND  sky130_fd_pr__res_high_po_5p73  l=65
xr3   tap3   tap2   GND  sky130_fd_pr__res_high_po_5p73  l=65
xr2   tap2   tap1   GND  sky130_fd_pr__res_high_po_5p73  l=65
xr1   tap1   GND    GND  sky130_fd_pr__res_high_po_5p73  l=65

*---------------------------------------------------------------------
* Tap switches
*---------------------------------------------------------------------
* Gates swing 0 to VPUMP, so the NMOS has 2 V or more of drive at a 0.6 V
* tap even at ss -40 C. The PMOS sits in its own well tied to the tap and
* conducts little at 0.6 V; it keeps the gate symmetric for the layout.
* 0.5 of SENSE, 1.2 V range
xn12  tap5   SELHB  FB     GND    sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5  ad=2.9  as=2.9  pd=20.58  ps=20.58
xp12  tap5   SELH   FB     tap5   sky130_fd_pr__pfet_g5v0d10v5  w=10  l=0.5  ad=2.9  as=2.9  pd=20.58  ps=20.58
* 0.4 of SENSE, 1.5 V range
xn15  tap4   SELH   FB     GND    sky130_fd_pr__nfet_g5v0d10v5  w=10  l=0.5  ad=2.9  as=2.9  pd=20.58  ps=20.58
xp15  tap4   SELHB  FB     tap4   sky130_fd_pr__pfet_g5v0d10v5  w=10  l=0.5  ad=2.9  as=2.9  pd=20.58  ps=20.58

.ends feedback_divider
