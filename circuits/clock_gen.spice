*======================================================================
* clock_gen.spice  pump clock drivers and level shifters
*======================================================================

.subckt clock_gen VIN VPUMP GND CLK EN SEL READY PH1 PH2 ENH ENHB SELH SELHB ENB SHDN

*---------------------------------------------------------------------
* Input buffers
*---------------------------------------------------------------------
xclk1  clock_bar         CLK               VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xclk2  clock_bar         CLK               GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xclk3  clock_true        clock_bar         VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xclk4  clock_true        clock_bar         GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58

xen1   SHDN              EN                VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xen2   SHDN              EN                GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xen3   enable_true       SHDN              VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xen4   enable_true       SHDN              GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58

xsel1  select_bar        SEL               VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xsel2  select_bar        SEL               GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xsel3  select_true       select_bar        VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xsel4  select_true       select_bar        GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58

*---------------------------------------------------------------------
* Amplifier enable
*---------------------------------------------------------------------
* READY swings to VPUMP. Above VIN it only holds xrd2 off harder, and
* it stays within the 5 V gate rating.
xrd1   amplifier_bar     enable_true       VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xrd2   amplifier_bar     READY             VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xrd3   amplifier_bar     enable_true       ready_stack     GND    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xrd4   ready_stack       READY             GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xrd5   amplifier_true    amplifier_bar     VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2.5   l=0.5         ad=0.725  as=0.725  pd=5.58   ps=5.58
xrd6   amplifier_true    amplifier_bar     GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58

* ENB also drives the pump's VIN-to-VPUMP switch, 0.3 pF in all.
xenb1  ENB               amplifier_true    VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=8     l=0.5         ad=2.32   as=2.32   pd=16.58  ps=16.58
xenb2  ENB               amplifier_true    GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=3     l=0.5         ad=0.87   as=0.87   pd=6.58   ps=6.58

*---------------------------------------------------------------------
* Phase gates
*---------------------------------------------------------------------
* The plates cross within a few tenths of a nanosecond of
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
* PH1 non-overlap
*---------------------------------------------------------------------
* Each output device has its own gate. The NAND holds the PMOS off while
* either copy of the phase is low and the NOR holds the NMOS off while
* either is high, so the device turning off follows the early copy and
* the one turning on waits for the late copy.
xea1   phase1_early      phase1_set        VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xea2   phase1_early      phase1_set        GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1.2   l=0.5         ad=0.348  as=0.348  pd=2.98   ps=2.98

* Long L in the first two stages sets about 1 ns of gate dead time at tt.
xla1   phase1_delay1     phase1_early      VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.8         ad=0.122  as=0.122  pd=1.42   ps=1.42
xla2   phase1_delay1     phase1_early      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.8         ad=0.122  as=0.122  pd=1.42   ps=1.42
xla3   phase1_delay2     phase1_delay1     VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.8         ad=0.122  as=0.122  pd=1.42   ps=1.42
xla4   phase1_delay2     phase1_delay1     GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.8         ad=0.122  as=0.122  pd=1.42   ps=1.42
xla5   phase1_delay3     phase1_delay2     VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xla6   phase1_delay3     phase1_delay2     GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5         ad=0.122  as=0.122  pd=1.42   ps=1.42
xla7   phase1_late       phase1_delay3     VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xla8   phase1_late       phase1_delay3     GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5         ad=0.122  as=0.122  pd=1.42   ps=1.42

xga1   phase1_p_set      phase1_early      VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xga2   phase1_p_set      phase1_late       VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xga3   phase1_p_set      phase1_late       phase1_p_stack  GND    sky130_fd_pr__nfet_g5v0d10v5  w=1.8   l=0.5         ad=0.522  as=0.522  pd=4.18   ps=4.18
xga4   phase1_p_stack    phase1_early      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1.8   l=0.5         ad=0.522  as=0.522  pd=4.18   ps=4.18

xga5   phase1_n_stack    phase1_early      VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xga6   phase1_n_set      phase1_late       phase1_n_stack  VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xga7   phase1_n_set      phase1_early      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5         ad=0.122  as=0.122  pd=1.42   ps=1.42
xga8   phase1_n_set      phase1_late       GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5         ad=0.122  as=0.122  pd=1.42   ps=1.42

*---------------------------------------------------------------------
* PH1 driver
*---------------------------------------------------------------------
* Output pair set by the 5 ns edge into 7.4 pF: the PMOS at ss_cold,
* the NMOS at ss_hot. The pull-up of the PMOS gate and the pull-down of
* the NMOS gate only break, and the dead time covers their slow edges,
* so they are kept small to save gate charge.
xda1   phase1_p_mid      phase1_p_set      VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=3.5   l=0.5         ad=1.015  as=1.015  pd=7.58   ps=7.58
xda2   phase1_p_mid      phase1_p_set      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1.4   l=0.5         ad=0.406  as=0.406  pd=3.38   ps=3.38
xda3   phase1_p_gate     phase1_p_mid      VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=12    l=0.5  nf=2   ad=1.8    as=1.8    pd=13.2   ps=13.2
xda4   phase1_p_gate     phase1_p_mid      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=6     l=0.5         ad=1.74   as=1.74   pd=12.58  ps=12.58
xda5   phase1_n_mid      phase1_n_set      VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xda6   phase1_n_mid      phase1_n_set      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.8   l=0.5         ad=0.232  as=0.232  pd=2.18   ps=2.18
xda7   phase1_n_gate     phase1_n_mid      VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=10    l=0.5         ad=2.9    as=2.9    pd=20.58  ps=20.58
xda8   phase1_n_gate     phase1_n_mid      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xda9   PH1               phase1_p_gate     VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=170   l=0.5  nf=17  ad=25.5   as=25.5   pd=180.2  ps=180.2
xda10  PH1               phase1_n_gate     GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=50    l=0.5  nf=5   ad=7.5    as=7.5    pd=53     ps=53

*---------------------------------------------------------------------
* PH2 non-overlap
*---------------------------------------------------------------------
* Weak early inverter: it delays PH2 by the skew from clock_bar to
* clock_true, so that both plates move together.
xeb1   phase2_early      phase2_set        VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=0.84  l=0.5         ad=0.244  as=0.244  pd=2.26   ps=2.26
xeb2   phase2_early      phase2_set        GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5         ad=0.122  as=0.122  pd=1.42   ps=1.42

xlb1   phase2_delay1     phase2_early      VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.8         ad=0.122  as=0.122  pd=1.42   ps=1.42
xlb2   phase2_delay1     phase2_early      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.8         ad=0.122  as=0.122  pd=1.42   ps=1.42
xlb3   phase2_delay2     phase2_delay1     VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.8         ad=0.122  as=0.122  pd=1.42   ps=1.42
xlb4   phase2_delay2     phase2_delay1     GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.8         ad=0.122  as=0.122  pd=1.42   ps=1.42
xlb5   phase2_delay3     phase2_delay2     VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xlb6   phase2_delay3     phase2_delay2     GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5         ad=0.122  as=0.122  pd=1.42   ps=1.42
xlb7   phase2_late       phase2_delay3     VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58
xlb8   phase2_late       phase2_delay3     GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5         ad=0.122  as=0.122  pd=1.42   ps=1.42

xgb1   phase2_p_set      phase2_early      VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xgb2   phase2_p_set      phase2_late       VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xgb3   phase2_p_set      phase2_late       phase2_p_stack  GND    sky130_fd_pr__nfet_g5v0d10v5  w=1.8   l=0.5         ad=0.522  as=0.522  pd=4.18   ps=4.18
xgb4   phase2_p_stack    phase2_early      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1.8   l=0.5         ad=0.522  as=0.522  pd=4.18   ps=4.18

xgb5   phase2_n_stack    phase2_early      VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xgb6   phase2_n_set      phase2_late       phase2_n_stack  VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xgb7   phase2_n_set      phase2_early      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5         ad=0.122  as=0.122  pd=1.42   ps=1.42
xgb8   phase2_n_set      phase2_late       GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5         ad=0.122  as=0.122  pd=1.42   ps=1.42

*---------------------------------------------------------------------
* PH2 driver
*---------------------------------------------------------------------
xdb1   phase2_p_mid      phase2_p_set      VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=3.5   l=0.5         ad=1.015  as=1.015  pd=7.58   ps=7.58
xdb2   phase2_p_mid      phase2_p_set      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=1.4   l=0.5         ad=0.406  as=0.406  pd=3.38   ps=3.38
xdb3   phase2_p_gate     phase2_p_mid      VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=12    l=0.5  nf=2   ad=1.8    as=1.8    pd=13.2   ps=13.2
xdb4   phase2_p_gate     phase2_p_mid      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=6     l=0.5         ad=1.74   as=1.74   pd=12.58  ps=12.58
xdb5   phase2_n_mid      phase2_n_set      VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xdb6   phase2_n_mid      phase2_n_set      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=0.8   l=0.5         ad=0.232  as=0.232  pd=2.18   ps=2.18
xdb7   phase2_n_gate     phase2_n_mid      VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=10    l=0.5         ad=2.9    as=2.9    pd=20.58  ps=20.58
xdb8   phase2_n_gate     phase2_n_mid      GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5         ad=0.58   as=0.58   pd=4.58   ps=4.58
xdb9   PH2               phase2_p_gate     VIN             VIN    sky130_fd_pr__pfet_g5v0d10v5  w=170   l=0.5  nf=17  ad=25.5   as=25.5   pd=180.2  ps=180.2
xdb10  PH2               phase2_n_gate     GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=50    l=0.5  nf=5   ad=7.5    as=7.5    pd=53     ps=53

*---------------------------------------------------------------------
* EN level shifter
*---------------------------------------------------------------------
* Long, narrow latch PMOS: the 1.65 V NMOS pull-down must overpower
* it at ss_cold with VPUMP at 2 x VIN.
xsa1   enable_latch      enable_latch_bar  VPUMP           VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
xsa2   enable_latch_bar  enable_latch      VPUMP           VPUMP  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=2           ad=0.122  as=0.122  pd=1.42   ps=1.42
xsa3   enable_latch      amplifier_true    GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58
xsa4   enable_latch_bar  amplifier_bar     GND             GND    sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58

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
cw1  PH1            GND  20f
* wire estimate
cw2  PH2            GND  20f
* wire estimate
cw3  phase1_p_gate  GND  5f
* wire estimate
cw4  phase1_n_gate  GND  5f
* wire estimate
cw5  phase2_p_gate  GND  5f
* wire estimate
cw6  phase2_n_gate  GND  5f

.ends clock_gen
