*======================================================================
* clock_gen.spice  pump clock drivers and level shifters
*======================================================================

.subckt clock_gen VIN VPUMP GND CLK EN SEL PH1 PH2 ENH ENHB SELH SELHB ENB

*---------------------------------------------------------------------
* Input buffers
*---------------------------------------------------------------------
xclk1  clock_bar         CLK               VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xclk2  clock_bar         CLK               GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xclk3  clock_true        clock_bar         VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xclk4  clock_true        clock_bar         GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58

xen1   enable_bar        EN                VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xen2   enable_bar        EN                GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xen3   enable_true       enable_bar        VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xen4   enable_true       enable_bar        GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58

xsel1  select_bar        SEL               VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xsel2  select_bar        SEL               GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xsel3  select_true       select_bar        VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xsel4  select_true       select_bar        GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58

*---------------------------------------------------------------------
* ENB driver
*---------------------------------------------------------------------
xenb1  ENB               enable_true       VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=5     l=0.5         ad=1.45   as=1.45   pd=10.58  ps=10.58
xenb2  ENB               enable_true       GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58

*---------------------------------------------------------------------
* Phase gates
*---------------------------------------------------------------------
* The phases are complementary, crossing within an inverter delay of
* each other. Any time with both phases low (or both high) lets the
* cross-coupled pump switches return charge from VPUMP to VIN.
xna1   phase1_set        clock_true        VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xna2   phase1_set        enable_true       VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xna3   phase1_set        enable_true       phase1_stack    GND    sky130_fd_pr__nfet_g5v0d10v5  w=3     l=0.5         ad=0.87   as=0.87   pd=6.58   ps=6.58
xna4   phase1_stack      clock_true        GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=3     l=0.5         ad=0.87   as=0.87   pd=6.58   ps=6.58

xnb1   phase2_set        clock_bar         VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xnb2   phase2_set        enable_true       VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xnb3   phase2_set        enable_true       phase2_stack    GND    sky130_fd_pr__nfet_g5v0d10v5  w=3     l=0.5         ad=0.87   as=0.87   pd=6.58   ps=6.58
xnb4   phase2_stack      clock_bar         GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=3     l=0.5         ad=0.87   as=0.87   pd=6.58   ps=6.58

*---------------------------------------------------------------------
* PH1 driver
*---------------------------------------------------------------------
* Output pair set by the 5 ns edge into 6.6 pF: the PMOS at ss_cold,
* the NMOS at ss_hot. Taper of about four per stage.
xda1   phase1_a          phase1_set        VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=8     l=0.5         ad=2.32   as=2.32   pd=16.58  ps=16.58
xda2   phase1_a          phase1_set        GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=3     l=0.5         ad=0.87   as=0.87   pd=6.58   ps=6.58
xda3   phase1_b          phase1_a          VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=40    l=0.5  nf=4   ad=6      as=6      pd=42.4   ps=42.4
xda4   phase1_b          phase1_a          GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=16    l=0.5  nf=2   ad=2.4    as=2.4    pd=17.2   ps=17.2
xda5   PH1               phase1_b          VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=170   l=0.5  nf=17  ad=25.5   as=25.5   pd=180.2  ps=180.2
xda6   PH1               phase1_b          GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=50    l=0.5  nf=5   ad=7.5    as=7.5    pd=53     ps=53

*---------------------------------------------------------------------
* PH2 driver
*---------------------------------------------------------------------
xdb1   phase2_a          phase2_set        VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=8     l=0.5         ad=2.32   as=2.32   pd=16.58  ps=16.58
xdb2   phase2_a          phase2_set        GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=3     l=0.5         ad=0.87   as=0.87   pd=6.58   ps=6.58
xdb3   phase2_b          phase2_a          VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=40    l=0.5  nf=4   ad=6      as=6      pd=42.4   ps=42.4
xdb4   phase2_b          phase2_a          GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=16    l=0.5  nf=2   ad=2.4    as=2.4    pd=17.2   ps=17.2
xdb5   PH2               phase2_b          VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=170   l=0.5  nf=17  ad=25.5   as=25.5   pd=180.2  ps=180.2
xdb6   PH2               phase2_b          GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=50    l=0.5  nf=5   ad=7.5    as=7.5    pd=53     ps=53

*---------------------------------------------------------------------
* EN level shifter
*---------------------------------------------------------------------
* Long, narrow latch PMOS: the 1.65 V NMOS pull-down must overpower
* it at ss_cold with VPUMP at 2 x VIN.
xsa1   enable_latch      enable_latch_bar  VPUMP           VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
xsa2   enable_latch_bar  enable_latch      VPUMP           VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
xsa3   enable_latch      enable_true       GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58
xsa4   enable_latch_bar  enable_bar        GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58

* Buffer PMOS sized for the 0.2 pF load with VPUMP at VIN - 0.5 V,
* where its gate drive is barely above threshold.
xsa5   ENH               enable_latch      VPUMP           VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58
xsa6   ENH               enable_latch      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xsa7   ENHB              enable_latch_bar  VPUMP           VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58
xsa8   ENHB              enable_latch_bar  GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58

*---------------------------------------------------------------------
* SEL level shifter
*---------------------------------------------------------------------
xsb1   select_latch      select_latch_bar  VPUMP           VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
xsb2   select_latch_bar  select_latch      VPUMP           VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
xsb3   select_latch      select_true       GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58
xsb4   select_latch_bar  select_bar        GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58

xsb5   SELH              select_latch      VPUMP           VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58
xsb6   SELH              select_latch      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xsb7   SELHB             select_latch_bar  VPUMP           VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58
xsb8   SELHB             select_latch_bar  GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58

*---------------------------------------------------------------------
* Wires
*---------------------------------------------------------------------
* wire estimate
cw1  PH1         GND  20f
* wire estimate
cw2  PH2         GND  20f
* wire estimate
cw3  phase1_b    GND  5f
* wire estimate
cw4  phase2_b    GND  5f

.ends clock_gen
