==========================
dill-boost design notes
==========================

1. Blocks as built
==================

The regulator is built as transistor blocks on the SKY130 kit. Every device on
VIN or above is a 5 V device, the pass device is the native nfet_05v0_nvt,
capacitors are cap_mim_m3_1 and resistors res_high_po. Each MOS carries
junction areas. The error amplifier and the feedback divider are drawn and
simulated from their extracted layout (section 4); in the other blocks
routing is represented by capacitors marked as wire estimates. The figures in
this section come from the block benches in
``benches/blocks``, run by ``make blocks`` on the schematics of commit
31a1d4a except where a table names a later one; the whole-regulator figures
are in section 3 and in the README's results table.

1.1 Clock generator
-------------------

CLK, EN and SEL are buffered on VIN. A NAND of the buffered enable and the
pump's READY (section 1.6) makes the amplifier's enable, which drives ENB on
VIN and is shifted to the VPUMP domain (ENH, ENHB) by a cross-coupled PMOS
latch; SEL has its own shifter (SELH, SELHB). Two NAND gates combine the
buffered clock and its complement with EN, so EN low holds both phases low.

Each phase is non-overlapping at its driver, as the specification names it:
the bottom-plate driver's PMOS (170 um) and NMOS (50 um, L = 0.5 um) have
their own gates. An early and a late copy of the phase, both from one edge
(the late one through a long-L inverter chain), feed a NAND for the PMOS gate
and a NOR for the NMOS gate, so that the device turning off follows the early
copy and the one turning on waits for the late copy. The plates themselves
still cross together: dead time at the plates would let the cross-coupled
pump return charge from VPUMP to VIN (section 2.1).

.. table:: Clock generator bench, 6.8 pF flying capacitor on each phase
   :name: table-clock

   =================================  =======  =======  =======  =======
   Figure                             tt       ss_cold  ss_hot   ff_hot
   =================================  =======  =======  =======  =======
   Gate dead time at mid-rail (ns)    0.86     1.42     1.35     0.62
   Gate clearance, threshold (ns)     0.13     0.41     0.29     -0.10
   Driver through current, mean (nA)  0.02     0.00     2.0      10.5
   Phase crossing, rising (ns)        0.04     0.65     -0.31    -0.16
   Phase crossing level (V)           0.89     0.71     0.86     1.06
   PH rise / fall (ns)                2.7/2.6  4.5/3.3  4.0/4.4  1.9/2.3
   Own VIN current (uA)               91.4     81.5     84.0     103.5
   =================================  =======  =======  =======  =======

The dead time is the smaller of the four gate gaps at mid-rail; the clearance
is the same gap taken from the turning-off gate reaching its threshold level
to the other leaving it, where a negative figure at ff_hot means the two
gates' thresholds overlap by 0.1 ns, which the through current (10.5 nA mean,
53 nA peak) shows to be harmless. A phase crossing is the time from the
falling phase to the rising one at mid-rail. The generator's own current,
without the flying capacitors' charge, is 81 to 104 uA, about the 90 uA of
C V f that the plan budgets for it; break-before-make saves nothing at tt,
where VTN + VTP is above VIN.

1.2 Charge pump
---------------

Flying capacitors are 58 x 58 um (6.8 pF), the reservoir 240 x 240 um (115 pF,
102 pF at the low capacitance corner). The metal 3 plate faces PH, so its
substrate capacitance loads the clock driver and not the pumped node.

* Precharge pair, 10/0.5 um, in an isolated p-well over a deep n-well on VIN.
  The p-well sits on a selector of the lower top plate (two 1/0.5 um NMOS),
  with a native pull-down on ENB and 1 pF of MIM to ground, so that neither
  its junction to the precharge drains nor the one to the deep n-well is
  forward-biased by more than a few tenths of a volt (section 2.7).
* Output pair, 36/0.5 um, in a shared n-well on a selector of the higher top
  plate (3/0.5 um) and of VPUMP (1/0.5 um).
* A native follower from VIN to VPUMP (100/1 um) and another to the n-well,
  gated by ENB: on whenever the amplifier is disabled, which includes every
  moment the pump is not ready. It conducts only from VIN into VPUMP, so it
  can stay on until the detector releases ENB.
* A plate equalizer and weak plate pull-downs on ENB.
* The kit's substrate to deep n-well diode (ps2dn, area 360 um2, perimeter
  76 um). The p-well to deep n-well diode (pw2dn) stands in by its
  zero-bias capacitance of 85 fF (section 2.7).

The charge_pump bench drives the phases from the real clock generator and
loads VPUMP with 65 uA; it then stops the clock, disables and restarts the
pump, and ramps VIN, and prints the largest forward bias of every well
junction in each state.

.. table:: Charge pump bench, 65 uA load
   :name: table-pump

   ====================================  ======  =======  ======  ======
   Figure                                tt      ss_cold  ss_hot  ff_hot
   ====================================  ======  =======  ======  ======
   VPUMP at the corner's VIN (V)         3.228   2.979    2.964   3.495
   Ripple (mV peak to peak)              8.6     5.8      6.4     12.8
   Rise to 2 % (us)                      1.59    2.22     1.55    1.29
   Loss beyond 2 x load (uA)             57.6    48.4     51.5    71.7
   VPUMP disabled (V)                    1.487   1.271    1.439   1.734
   Largest forward bias, any state (V)   0.350   0.221    0.320   0.470
   ====================================  ======  =======  ======  ======

The largest forward bias at tt, ss_cold and ss_hot is under 0.4 V in every
state. At ff_hot the p-well to precharge drain junction reaches 0.470 V at
start-up, on restart and with the clock stopped: on the first enabled cycles
a plate that idled at 1.1 V (section 2.12) falls by 1.6 V in about 1 ns, and
the p-well lags it. The whole regulator shows the same event (section 2.12
and the junction rows in the pending list).

1.3 Error amplifier
-------------------

The input pair is 200/2 um (400 um2 a device) with its wells on the tail, the
mirror 8/6 um (gm 0.40 of the pair's at tt), and the second stage a 200/1 um
PMOS over a 90/2 um sink of 45 uA. The level shift is R_LS carrying about
2 uA copied from the replica branch (10/1 um PMOS, R_REP, 4/6 um NMOS), with
C_LS of 2.7 pF across it. R_LS is 21 % above R_REP, and C_REP (45 x 45 um, on
the replica's diode node) gives the replica current the zero of R_LS C_LS, so
that the shift follows the running pump's 2 VIN whole at 10 kHz (section
2.8). Cc is 4.6 pF and Rz 20 kOhm. In the soft start a 0.75 uA copy of
IBIAS, flat over temperature, ramps REFSS across 6.7 pF at 0.10 to
0.13 V/us, and a third input device (25/2 um) beside the pair follows it
until it passes VREF, so the VREF pin drives only gates (section 2.25). ENB
holds REFSS at ground and V1 on the mirror's gate. The tail branch is
source-degenerated so that its current rises about 25 % from -40 to 125 C.
The bias, the tail and the soft-start source run whenever EN is high, and
only the level shift, the replica and the second stage wait for READY
(section 2.20).

The error_amp bench closes the loop through the real pass device at 25 mA in
the 1.5 V range, with VPUMP from a source at 2 VIN - 0.35 V. The table
comes from ``make blocks`` on commit 60787ae.

.. table:: Error amplifier bench, 1.5 V range, 25 mA
   :name: table-amp

   ==================================  ======  =======  ======  ======
   Figure                              tt      ss_cold  ss_hot  ff_hot
   ==================================  ======  =======  ======  ======
   DC gain (dB)                        86.3    85.2     82.0    83.9
   Loop UGF (MHz)                      0.96    0.82     0.58    1.02
   Loop phase margin (deg)             105.5   109.6    102.5   98.5
   gm2 (uS)                            714     858      588     569
   V1 margin, low (mV)                 575     706      422     415
   V1 margin, high (mV)                749     844      688     603
   Systematic offset (mV)              -1.90   -1.63    -2.61   -2.63
   Current from VPUMP (uA)             63.2    60.7     64.3    67.6
   Waiting for READY, from VPUMP (uA)  11.9    10.2     12.6    14.0
   ==================================  ======  =======  ======  ======

The systematic offset is the cost of R_LS above R_REP; it is inside the
accuracy rows with their mismatch (section 3 and the README).

1.4 Feedback divider
--------------------

Ten units of res_high_po 5.73 x 65 um form the string, with taps at 0.5 and
0.4. Each tap switch is a 10/0.5 um NMOS with its gate on SELH or SELHB,
beside a 10/0.5 um PMOS in its own well.

.. table:: Feedback divider bench
   :name: table-divider

   ==============================  ======  =======  ======  ======
   Figure                          tt      ss_cold  ss_hot  ff_hot
   ==============================  ======  =======  ======  ======
   Ratio, 1.2 V range              0.5000  0.5000   0.5000  0.5000
   Ratio, 1.5 V range              0.4000  0.4000   0.4000  0.4000
   Tap switch on-resistance (Ohm)  224     200      382     272
   String current at 1.5 V (uA)    39.8    36.0     33.0    43.9
   ==============================  ======  =======  ======  ======

1.5 Pass device
---------------

One nfet_05v0_nvt instance, W = 16,000 um in 160 fingers of 100 um, L = 0.9 um,
body on GND. The load sense is one more finger of the same size (N = 160)
with its gate on GATE and its source on VOUT, so that it has the pass
device's VGS in every state, a short included, and its current is read on
the drain side (section 1.7).

1.6 Pump-ready detector
-----------------------

The detector runs from VPUMP alone. A string of 41 equal res_high_po units
(5.8 MOhm, 0.57 uA at 3.3 V) puts 9 units below its tap, which a PMOS pair
compares with VREF; a 0.78-unit resistor, shorted while READY is low, lifts
the tap by 6.6 % once READY is high, and sets the trip about 0.16 V below
the release. A MIM across the upper string matches the tap's own capacitance
in ratio so that the tap follows VPUMP without the bare string's 0.1 us lag.
READY low drives the whole disable (ENB, ENH) through the clock generator, so
the soft start starts again whenever VPUMP falls below the trip.

Until READY rises, a dummy load draws from VPUMP the current that the
amplifier adds at release, so the pump reaches the release already carrying
its load and does not droop toward the trip when the amplifier starts. It is
50 fingers of the amplifier's 2/2 um bias diode, mirrored from IBIAS, under
a 4/0.5 um NMOS cascode whose gate is ready_bar. It is off once READY is
high and, because SHDN shorts IBIAS, while EN is low. It matches the
amplifier's enabled current less what the amplifier already draws while it
waits for READY (section 1.3).

The bench attaches the regulator's side of the reference to the detectors
of the slow and near-static ramps: the error amplifier on the same VPUMP and
VREF nodes, enabled through the clock generator with its clock held, and
its loop closed through the pass device and the divider in the 1.2 V range.
Two more detectors are held below the trip, one with the amplifier's bias
diode fed and one with it shorted as SHDN does, and the difference of their
currents is the dummy load. The table gives the near-static levels and the
currents from VPUMP, from ``make blocks`` on commit 60787ae with the
amplifier extracted. The load change at release is the load after it less
the load before it, detector and amplifier together.

.. table:: Pump-ready bench with the amplifier attached, VPUMP ramped at 0.01 V/us
   :name: table-ready

   =====================================  ======  =======  ======  ======
   Figure                                 tt      ss_cold  ss_hot  ff_hot
   =====================================  ======  =======  ======  ======
   Release (V)                            2.727   2.738    2.717   2.712
   Trip (V)                               2.539   2.547    2.522   2.526
   Detector, READY high (uA)              1.69    1.71     1.38    1.74
   Dummy load at 2.45 V (uA)              50.5    51.5     51.4    50.0
   Amplifier waiting for READY (uA)       11.8    10.2     12.6    13.9
   Amplifier after release (uA)           62.2    61.2     64.8    64.6
   Load change at release (uA)            -0.5    -0.9     +0.4    +0.5
   =====================================  ======  =======  ======  ======

Attached, the amplifier moves the release up by 2 to 3 mV and the trip down
by 3 to 4 mV against the detector alone (2.725, 2.735, 2.715 and 2.710 V;
2.542, 2.550, 2.525 and 2.529 V). The load changes by less than 1 uA at
release, under 4 mV of VPUMP on the pump's 3.7 kOhm. The detector's own current
with READY high is unchanged to 0.01 uA, so the dummy draws nothing then.

The release sits 0.23 V or more below the pumped level at ss (2.96 V with
65 uA) and the hysteresis is 0.18 to 0.19 V, inside the plan's window (trip
about 2.55 V, release 2.8 V or less, 0.15 V or more between).

1.7 Load sense and current limit
--------------------------------

The sense finger's current crosses R_S from VIN, eight res_high_po strips of
5.73 x 12 um in parallel (94 Ohm at tt). R_REF, a 0.35 x 100 um strip of
100 kOhm, carries 1 uA from one finger of the amplifier's bias diode, so the
limit begins where the sense drop equals the reference drop (103 mV at tt),
at a load of N I_REF R_REF / R_S. The strips of R_S keep the resistor heads,
which have no temperature coefficient in the kit's model, about as small a
share of R_S as of R_REF. One whole finger was chosen for the sense device
because it is an exact copy of the array's unit; its 1.3 mA at the limit
costs nothing at no load, where it carries 0.25 uA.

The comparator runs from VPUMP on a 1 uA tail from IBIAS. SNS and REF drive
an NMOS pair (20/2 um), and a PMOS mirror (8/4 um) returns the SNS side's
current to the REF side's drain, so that the diode MPD there carries only the
excess of the REF side, which is zero below the limit. MPO, 24 fingers of
MPD's size, sources that excess into V1 (LIM), up to about 30 uA. Current
into V1 raises G2 and lets the second stage's 45 uA sink pull GATE down
through the Miller integrator, so the amplifier draws no more than its sink
current from VPUMP while limiting. The limit settles where its current
equals what the first stage pulls from V1 with FB at ground (the tail and
the level shift's 2 uA), 20 to 50 mA above the onset.

C_FF (0.8 pF) couples SNS onto the pair's tail. At the start of a short SNS
falls by several hundred millivolts within a nanosecond, the tail follows,
and MN2 conducts far more than its bias for some tens of nanoseconds, so MPO
lifts V1 at once (section 2.22). For small signals C_FF moves both sides of
the pair alike.

The current_limit bench forces the sense current for loads of 0 to 400 mA
into the block, with LIM held at 0.8 V and VPUMP at 2 VIN - 0.4 V. Its
figures at each corner, from ``make blocks`` on commit ce37fca, are given
below.

.. table:: Current limit bench
   :name: table-limit

   ==================================  ======  =======  ======  ======
   Figure                              tt      ss_cold  ss_hot  ff_hot
   ==================================  ======  =======  ======  ======
   Onset, 0.1 uA into V1 (mA of load)  173.2   162.4    164.8   182.1
   Into V1 at 50 mA (nA)               0.003   0.002    0.12    1.20
   Into V1 at 100 mA (nA)              0.003   0.002    0.17    1.64
   Most into V1 (uA)                   33.6    33.8     30.6    31.9
   Current from VPUMP, no load (uA)    0.99    0.95     0.98    1.03
   Current from VIN, no load (uA)      1.02    0.99     1.00    1.05
   ==================================  ======  =======  ======  ======

Over 30 mismatch samples the onset moved with a sigma of 11.5 mA at tt
(153 to 198 mA), 8.9 mA at ss_hot and 10.4 mA at ff_hot (164 to 205 mA).
The current into V1 at 100 mA stayed at 2.2 nA or less, 0.02 mV of input
offset at the first stage's 110 uS, and the most the block gives ranged
from 22 to 43 uA, above the first stage's 8 to 12 uA at every sample.

The sense bench sets the gate for 200 mA at a VDS of 1.6 V and for 50 mA at
0.1 V, where the pass device cannot carry the limit at VOUT 1.5 V, and
prints the ratio of pass to sense current at VOUT of 0, 0.75 and 1.5 V. The
ratio moves by less than 0.4 % over VOUT at each point, so each cell below
gives the range over the three levels.

.. table:: Sense bench, ratio of pass to sense current
   :name: table-sense

   ==============================  ===========  ===========  ===========  ===========
   Figure                          tt           ss_cold      ss_hot       ff_hot
   ==============================  ===========  ===========  ===========  ===========
   200 mA, VDS 1.6 V               161.9        162.2        161.8        161.6
   50 mA, VDS 0.1 V                199.0-199.4  200.0-200.6  210.1-210.5  197.3-197.6
   R_S drop at 200 mA (mV)         116.2        128.2        139.4        105.2
   R_S drop at 50 mA (mV)          23.6         26.0         26.8         21.5
   ==============================  ===========  ===========  ===========  ===========

At the limit the drop is 6 to 9 % of the pass device's VDS and the ratio is
within 1.4 % of N. At a VDS of 0.1 V the drop takes a quarter of the sense
device's VDS and the sense reads 19 to 24 % low; at 100 mA there
(``--at i_dropout=100m``) the ratio is 246 at tt and 267 at ss_hot, 35 to
40 % low, which an adaptive bias read from the same sense must allow for.

2. Design failures met
======================

2.1 Non-overlapping phases return charge through the pump
---------------------------------------------------------

With 3 ns of dead time between the phases, the whole regulator drew 340 uA at
tt in the 1.5 V range against the 300 uA limit, and VPUMP at ss_hot was only
2.83 V. While both phases are low, both top plates sit near VIN, so both output
PMOS switches see a gate at VIN and conduct from VPUMP back into the flying
capacitors. When the next phase rises, that charge returns to VIN through the
precharge NMOS. The loss grows with the dead time and cannot be sized away,
because the PMOS sees the same gate drive in reverse as forward.

The non-overlap gates were removed, and the phases are now complementary,
crossing within an inverter delay of each other (the bench reads the gaps
at half of VIN as -0.17 and -0.59 ns at tt). The pump's loss beyond twice its
load fell from 146 to 56 uA at tt, VPUMP at ss_hot rose to 2.97 V, and the
regulator's quiescent current fell to 277 uA at tt in the 1.5 V range.

The drivers' own gates were later made non-overlapping (section 1.1), which
keeps each driver from conducting through while the plates still cross
together.

2.2 Held-clock operating point on the latch midpoint
----------------------------------------------------

At ff_hot the AC operating point of three loop runs put the top plates at
2.71 V, the cross-coupled latch's midpoint, against 1.98 and 3.53 V in the
transient, and the bench's 20 mV check failed. The Newton iteration did not
converge from the nodesets alone, and the gmin stepping that followed drops
them. Nodesets on GATE, VOUT, FB and the amplifier's V1, G2 and tail, taken
from the same transient, and a larger DC iteration limit let Newton converge
directly; no held-clock run now falls back to gmin stepping.

2.3 Held-clock state read before the charge transfer ends
---------------------------------------------------------

Read 10 ns after the last clock edge, the boosted top plate was 60 to 70 mV
above VPUMP at tt, since it was still sharing its charge, and at 20 ns it was
still 23 mV above at ss_hot. The held state (top plate equal to VPUMP) then
differed from the transient by more than 20 mV. The state is now read 40 ns
after the last clock edge, where the plate is within 10 mV of VPUMP at ss_hot
and VPUMP has drooped about 10 mV.

2.4 Segments judged before they settled
---------------------------------------

The soft start's time constant is about 1.05 us at tt and 1.4 us at ss_hot, so
the first accuracy segment (ending 7.5 us after enable) and the regulate
bench's 1.2 V segment at ss_hot (9.5 us after enable) still moved by more than
0.1 % over their last microsecond, and their benches refused them. After a
load release the follower cannot sink current, so VOUT falls only at the
divider's 40 uA into 200 pF, and the gate overshoots below its final value;
the output then undershoots by up to 90 mV at ff_hot and recovers in about
3 us. After a step in VIN, VPUMP moves twice as far and VOUT settles with the
level shift's R_LS C_LS time constant of about 1.6 us: in the first sign-off
run, 17 of the 24 mismatch samples and 3 of the 4 corners still moved by more
than 0.1 % over the last microsecond of a segment that ended 6 us after the
step. The first segments now end at 12 and 14 us, and the accuracy segments
after a step in VIN or a load release are 9 and 7 us long after the end of
the step.
The benches have since been shortened from a preset state; section 2.16
gives the accuracy bench as it is now.

2.5 Amplifier offset from the level-shift source
------------------------------------------------

Mirroring the level-shift source directly from the one-finger replica PMOS left
a source-to-sink mismatch current on V1 worth about 1.8 mV of input offset
(one sigma). The source is now mirrored through a long NMOS and PMOS pair
(L = 6 um) from the replica's NMOS.

2.6 Amplifier current when disabled
-----------------------------------

Pulling G2 to VPUMP alone left 3 uA flowing through R_LS, V1, the pair and the
mirror while disabled. A PMOS switch in series with R_LS, matched to the one in
series with R_REP, opens that path; the disabled current is now below 1 nA.

2.7 Deep n-well junction in the pump
------------------------------------

The first pump had its deep n-well on VPUMP and left the kit's p-well to deep
n-well diode out of the netlist, because with it the transient made no
progress, and these notes then called that junction reverse-biased in every
state. That was wrong: while disabled VPUMP rested near 0.6 V at ss_cold, so
the p-well (then on VIN) sat 1.05 V forward of the deep n-well, and the output
PMOS drains were more than 0.7 V forward into their VPUMP well for 0.7 us of
the ss_cold start-up. The p-well, deep n-well and substrate form a vertical
PNP, so this was a substrate-injection and latch-up path.

The deep n-well is now on VIN, and the p-well follows the lower top plate
(section 1.2), so the p-well to deep n-well junction cannot be forward-biased
by more than the plate's dip below VIN. The kit's ps2dn diode (substrate to
deep n-well) is in the netlist with its area and perimeter. The kit's pw2dn
model has 900e-12 Ohm divided by its area in series with the anode, a few
pOhm here, and with its anode on the p-well the transient again stalled; its
zero-bias capacitance of 85 fF stands in for it. The startup, powerup and
stopped_clock benches and the charge_pump bench print the largest forward
bias of every junction; the p-well to deep n-well junction reaches 0.02 V at
most (ff_hot), and the junctions that still pass 0.4 V are those of section
2.12.

2.8 Running-clock supply rejection
----------------------------------

The first running-clock run (``make psrr-transient``, tt, 25 mA) gave 38.6 dB
in the 1.2 V range and 36.6 dB in the 1.5 V range at 10 kHz, below the 40 dB
design target, while the held-clock row read 62 dB. An AC run with VPUMP
driven alone showed VOUT/VPUMP of 0.0077 at 10 kHz, so with VPUMP following
2 VIN the pumped rail was the whole of it. Two couplings carried it:

* The input pair's wells were on VPUMP, so the tail followed the pumped rail by
  body effect (0.18 of it), and the pair's gate capacitance fed that as a
  current into the soft-start node, whose 156 kOhm made it an input error.
  The wells now sit on the tail.
* The replica's diode-connected devices take about 15 % of each VPUMP step, so
  a level shift with R_LS equal to R_REP moves by only 85 % of the step and V1
  has to follow. R_LS is now 7 % above R_REP, which halves that term and costs
  0.5 to 0.7 mV of systematic offset.

VOUT/VPUMP at 10 kHz fell to 0.0030. The running-clock figures are now
46.8 dB (1.2 V range) and 44.8 dB (1.5 V range), and the held-clock row at
ss_hot in the 1.5 V range rose from 45.6 to 47.4 dB. The rest is the
displacement current of C_LS into V1, which is needed to carry the signal past
R_LS above 0.1 MHz. Cc was trimmed from 4.0 to 3.7 pF afterwards, because the
tail on the pair's wells brought the ss_hot UGF to 0.60 MHz.

That was the first repair. With the running pump's VPUMP/VIN in the held
linearization the row still read 37.8 dB at ss_hot in the 1.5 V range, and
section 2.15 gives the repair that met it.

2.9 Held operating point lost once gmin stepping began
------------------------------------------------------

With the detector's latch and the pump's cross-coupled switches both in the
held netlist, some held operating points fell back from Newton to gmin
stepping, which drops the nodesets, and landed the plates on the latch's
metastable midpoint; the 20 mV check then failed. The flying capacitors are
open at DC, but the plates hold their charge while the clock is held, so the
held-clock file pins each plate at its transient value through a 1 GH hold,
a short at DC and open at every analysed frequency, as it does VPUMP.

2.10 A 1 F coupling in the transient
------------------------------------

The running pump's VPUMP/VIN is applied on VPUMP in the held AC through 1 F.
Left in the transient, even behind 1 GOhm, that capacitor tripled the psrr
bench's CPU time and loaded VPUMP. It is 1 fF during the transient and 1 F
only for the operating point and AC.

2.11 Relaxed time steps moved VPUMP
-----------------------------------

trtol of 20 halves the time points of the pump's transients and moves the
output by a few 0.01 %, but it moved VPUMP's mean by 5 mV, which put the
model's pump gain at 1.68 against 2.0 measured with the default. Benches that
read VPUMP or the input current (psrr, quiescent, stopped_clock and the model
bench) keep the default; the settled-output benches include
``benches/relaxed_steps.spice``. trtol of 40 was tried on the accuracy bench
and left its unloaded segments moving by 1.4 to 3.7 mV between windows, so
it is not used. Newton tolerances of 10 uV and 100 pA in the same file cut
4 to 9 % of CPU and moved the output by 0.3 mV at most.

2.12 The pump's first enabled cycles at 125 C
---------------------------------------------

At ff_hot the output PMOS pair leaks enough at 125 C that the idle plates
sit at VPUMP less its threshold, about 1.1 V, instead of near ground. On the
first enabled cycles a plate that was lifted above VIN falls by 1.6 V in
about 1 ns, and the p-well, which follows the lower plate through its
selector and carries 1 pF (section 2.14), lags it by 0.53 V; a plate rising
in the next cycle leads the n-well by 0.49 V. At ss_cold the first plate
edges of a VIN ramp put 0.42 V on the plate to n-well junction. Four changes
were tried (``doc/attempts/junction_*``): wider well selectors, a smaller
p-well capacitor, stronger plate pull-downs and slower plate drivers. Each
moved the worst case between the ff_hot start-up and the ss_cold power-up
without bringing both under 0.4 V, and the best (0.418 V) needed plate
drivers of half the width, which would slow the plates at ss_cold, where
their edges are already 4.5 ns. The events last about a nanosecond each. The
rows junction_startup (0.527 V) and junction_powerup (0.417 V in the sign-off
run, 0.410 V before the Newton tolerances of section 2.11) stay open in the
pending list.

2.13 A two-way VIN-to-VPUMP switch held the pump down
-----------------------------------------------------

A switch that conducted both ways while the pump was not ready held VPUMP at
VIN, so the pump could never lift VPUMP to the detector's release level and
READY never rose. The switch is a native follower from VIN on ENB, which
conducts only into VPUMP and cuts off once the pump lifts VPUMP above VIN.

2.14 The floating p-well at low VIN
-----------------------------------

Below about 1.2 V of VIN on a power-up ramp the clock generator cannot drive
ENB, so the p-well's native pull-down is off while the selector's plates are
still near ground. The deep n-well's capacitance then lifted the floating
p-well 0.6 V above the plates at ss_cold. 1 pF of MIM from the p-well to
ground divides that coupling down (0.28 V at ss_cold on the same ramp).

2.15 The mirror's cancelling capacitor and the margin
-----------------------------------------------------

A capacitor the size of C_LS on the mirror's diode node, to cancel C_LS's
displacement current into V1, moved the mirror pole to about 1.4 MHz and cost
11 to 15 degrees at crossover. The cancelling capacitor went instead on the
replica's diode node, so that the level shift follows VPUMP whole and V1
stays still, with R_LS 21 % above R_REP; Cc (3.7 to 4.6 pF) and Rz (14.6 to
20 kOhm) were tuned again for the no-load margin at ff_hot. The four steps are
recorded in ``doc/attempts/psrr_*``.

2.16 The accuracy bench's first segment under mismatch
------------------------------------------------------

The first clean-clone run with the repaired circuit failed the accuracy
mismatch rows: at tt sample 2 the first segment, 2.5 us after the preset
state, still fell by 1.8 mV between its two windows, against the 1.2 mV that
the bench accepts. The operating point is the settled state, but the pump's
first cycles from it lift VPUMP by about 50 mV and the unloaded output rings
with the no-load loop for about 3 us (15 mV at first in a mismatch sample at
ss_hot). A VPUMP preset 50 or 100 mV lower moved the ring but did not shorten
it. The bench is now four transients, one for each range and input, each
from its own operating point: 4 us unloaded, then 3 us at 50 mA after a 1 us
ramp. No segment follows a load release or a fall in VIN any more, which the
follower cannot sink, so the bench is shorter as well (28 us against 33 us).

2.17 A fault that left no figure
--------------------------------

The first planted pass-device fault, a tenth of the width, left the ss_hot
output out of regulation and still rising at 1.80 V in, so the dropout bench
refused its reference and the fault counted as not caught, since no row went
from pass to fail. The fault is now a quarter of the width (4,000 um), which
still regulates at 1.80 V and gives 276 mV of dropout at ss_hot against the
150 mV limit.

2.18 An operating point in the disabled state
---------------------------------------------

The first sign-off run with the extracted amplifier failed two of the 24
accuracy mismatch samples at tt (15 and 20): in the 1.5 V range at 1.65 V in,
the output started at 0.13 V and rose through a start-up, so the unloaded
segment had not settled by 4 us (1.28 V, then 1.36 V). Newton, gmin and
source stepping had all failed on that operating point, ngspice fell back to
a transient operating point, and the bistable pump-ready detector came out
with READY low, VPUMP at 1.38 V and the amplifier disabled. The preset file
now also sets nodesets that place READY high; on sample 15 the operating
point then converges by gmin stepping to the regulated state (VOUT 1.494 V,
VPUMP 3.00 V). The held-clock benches set the same nodes after the preset
file, and ngspice keeps the later nodeset, so they are unchanged.

2.19 The start-up bench's final level at ss_hot
-----------------------------------------------

The same run refused the start-up at ss_hot in the 1.5 V range with a full
resistive load: the output had settled within 2 % after 6.6 us, but its last
microsecond still rose by 1.7 mV (1.4897 to 1.4914 V), against the 0.1 %
that the bench's final-level check accepts. The output closes on its final
level with a time constant of about 1.4 us, the soft start's RC behind the
late release of READY at 125 C, and the extracted amplifier left it just
short at 12.5 us. The bench runs 14 us again, as before section 5's CPU
work shortened it.

2.20 A kick on the reference pin at release
-------------------------------------------

Once the soft start had moved to the amplifier's side, the startup bench at
tt read VREF at the pin, behind the harness's 10 kOhm, 22 to 31 mV high for
0.2 us after READY rose, and 5.0 mV high on average over the first
microsecond. While READY was low the amplifier's bias was off and its tail
rested at 0.35 V. At release the tail rose to 1.1 V in 0.3 us, and the
pair's gate-to-well capacitance (the wells sit on the tail) drew that charge
from the pin. The detector's tap rises only 40 mV at release, so the kick
took about three quarters of that margin while the detector settled. The
PBIAS pull-up on ENH was removed: the bias, the tail and the soft-start
source now run whenever EN is high, so the tail already rests on REFSS
(ground) at release, and the step happens when EN rises, 0.5 us or more
before READY. The dummy load is smaller by the 10 to 14 uA that the
amplifier now draws while it waits (section 1.6).

On commit bb57b27, with the amplifier extracted, the average over the
microsecond after READY then fell to 0.8 to 1.1 mV at tt, 0.15 mV at
ss_cold, 0.65 mV at ss_hot and 1.7 to 2.0 mV at ff_hot. What remains is the
soft start itself, which section 2.25 takes up. The step at EN remains: as
the tail charges from about 0.4 to 1.2 V within 0.3 us of EN, VREF at the
pin kicks by 16 to 33 mV for about 0.1 us (ff_hot and ss_cold). READY is
still low then, since VPUMP has not reached the release (1.7 V at ss_cold,
2.6 V at ff_hot), and no row reads the kick.

2.21 The held-clock transient stalled at its first clock edge
-------------------------------------------------------------

Run over 24 mismatch samples at ss_hot in the 1.5 V range on commit ce735b9,
the psrr bench lost the VIN-step transient of its nominal run and the second
phase's transient of sample 6. ngspice stopped 10 ps after t = 0 with
"timestep too small" and named the clock input or the clock generator's first
inverter. Before the soft start moved into the amplifier, samples 6, 8, 11 and
15 had failed the same way. The deck then went on to the held operating point
and AC without the pump gain, and the nominal run stalled in its second phase
for 17 minutes of CPU before it was stopped.

The named node was a bystander. During the transients the VPUMP and plate
holds were 1 GH behind 1 GOhm, and their sources sit away from the nodes that
they hold, so each carried about a nanoampere and a flux of about 1 Wb. With
the plate holds at 1 mH, or with their current cut a millionfold by 1e15 Ohm,
both failing transients ran through. A clock whose first edge came 1 ns later
saved the nominal run but not sample 6. The cause inside ngspice was not
traced further. A likely one is rounding, since the change of 1 Wb over a step
of a femtosecond is only a few times the flux's own rounding error. The holds
are now 1 uH during the transients and 1 GH for the operating point and AC.
The figures of the samples and corners that ran before moved by 0.007 dB at
most, and the bench's CPU time fell by 5 %.

A transient that stops short, VIN-step windows that end after it, or a pump
gain that was not measured now end the run with an error status before the
held operating point. ngspice's measures still print a value over a window
past the end of a stopped transient (0, or the mean of what ran).

2.22 The second stage restored GATE in a short
----------------------------------------------

The first limit had no C_FF. With the amplifier, the pass device and the
limit on an ideal pumped rail behind 3.7 kOhm (tt, 1.2 V range), a short
from 25 mA pulled GATE from 1.59 to 0.74 V through the pass device's
gate-source capacitance, but the dip coupled through Cc onto V1 and G2, and
the 200/1 um PMOS restored GATE within 50 ns. The pass device then carried
1.6 A, and the limit could bring GATE down only at the sink's 45 uA on the
gate's capacitance, about 1 V/us, so the current was still 1.1 A half a
microsecond later. C_FF lifts V1 within a few nanoseconds of the short, and
the first microsecond's peak fell to 0.64 A there. A larger C_FF lowered it
little and drove G2 up to 0.6 V above VPUMP, which forward-biases the PMOS
drains on G2; at 0.8 pF the short bench finds G2 at most 0.08 V above VPUMP.

The same coupling acts while the limit brings the current down after the
peak: SNS then rises, and C_FF takes its current from the tail, so the fall
is slower than the sink alone would allow (about 0.6 A/us at ss_cold on the
ideal rail). In the short bench the clock-period mean of the input current
is within 2 % of its held value from 0.6 to 1.1 us after the short, at every
corner and range.

2.23 Output mirror with unequal fingers
---------------------------------------

A first output mirror had MPD as one 1 um finger and MPO as twelve 2 um
fingers. At ss_cold it gave 12 uA into V1 at full imbalance instead of the
24 uA its widths promise, barely above the first stage's 9 uA, and the
current fell from its peak at a third of the rate of the other corners.
MPO is now 24 fingers of MPD's own 1 um, and the block gives 31 to 34 uA
at every corner.

2.24 Held operating point slowed by the comparator
--------------------------------------------------

The loop bench at tt (1.2 V range, 0.1 mA) took 24.6 s of CPU with the
limit against 16.4 s without it, at the same figures (phase margin 84.64
against 84.71 degrees), and the psrr bench about a third more. ngspice's
iteration counts placed the time in the operating points: about 6,600
Newton iterations for the transient's first point and 3,400 for each held
point and each AC analysis's, against a few dozen without the comparator.
Newton ran its 2000 allowed iterations on each held point and then fell
back to gmin stepping, which converged. With MPTH replaced by a resistor
in a copy the held point converged in 24 iterations, so the comparator's
current-subtracting node DB is the one Newton struggles with. The held-clock
file now sets DA, DB and the comparator's tail by nodeset from the
transient, checks them with the other nodes against the operating point,
and lets Newton hand over to gmin stepping after 100 iterations. The held
point then takes about 1,450 iterations and the loop bench's whole deck a
quarter fewer, with its phase margin at tt unchanged (84.717 degrees).
Gmin stepping drops the nodesets, but the plates and VPUMP are pinned
(section 2.9) and the 20 mV check passed in every run.

2.25 The reference pin during the soft-start ramp
-------------------------------------------------

With the tail's step moved to EN (section 2.20), VREF still stood 0.8 to
2.0 mV high over the microsecond after READY at tt and ff_hot, against the
1 mV of the vref_move row. The pair's tail follows the soft start from
about 1.0 to 1.4 V, and the VREF device's gate-to-well capacitance, 0.6 to
0.8 pF at ff_hot and about 0.1 pF at ss_cold, takes its charge from the pin.
The ramp current, a copy of PBIAS, also rose 25 % with temperature. It is
now 0.75 uA from a copy of IBIAS, flat over temperature, so REFSS rises at
0.10 to 0.13 V/us (``doc/attempts/vref_2_slow_flat_ramp.rst``). That left
1.08 mV at ff_hot with the amplifier extracted. Read in 0.2 us windows,
VREF stood about 1.0 mV high while V1 rose from 0.05 to 0.65 V after
release, and 0.6 mV once V1 had settled: V1 had been held at ground while
the amplifier waited, and its rise coupled through the VREF device's
gate-drain capacitance. V1 now rests on the mirror's gate MIR, its running
level (``doc/attempts/vref_3_v1_rests_on_the_mirror.rst``), and the worst
figure is 0.83 mV (ff_hot, 1.2 V range, no load). The slower ramp costs
start-up time: settling from enable at ss_cold went from 5.3 to 5.6 us to
8.5 us, and from the end of a power-up ramp to 8.4 us, inside the 10 us of
the start-up limit, so the ramp cannot slow much further.

2.26 The pump gain's settling check in one mismatch sample
----------------------------------------------------------

Once every mismatch sample at ss_hot ran (section 2.21), sample 4 was
refused by the psrr bench's own check: over the last microsecond after the
VIN step VPUMP still moved by 2.24 % of the step, against the 2 % that the
bench accepts, where the other samples moved 1.4 to 1.5 %. VPUMP drifts
slowly after the preset start. The step's windows now sit 1 us later (the
clock runs 162 periods in the first phase, was 142), and the largest drift
over the 24 samples is 0.62 %. The check is unchanged. Against the runs
before this change and that of section 2.24, the nominal VPUMP/VIN rose by
1 % at most and the psrr figures by 0.16 dB at most.

2.27 The recovery after a short at ss_hot
-----------------------------------------

The first sign-off run of the short bench refused ss_hot in the 1.5 V range:
5 us after the release the output still rose by 1.5 mV in its last
microsecond (1.4916 then 1.4932 V), just over the 0.1 % at which the bench
takes its final level. The output was within 2 % of it 1.1 us after the
release and closed the last 0.5 % with a time constant of about 1 us, the
level shift's R_LS C_LS recovering from the limit. The bench now runs 6 us
past the release.

3. Whole-regulator records
==========================

The records below are the make targets that CI does not run. Each was run
with ``signoff sim`` on the schematic netlists of commit 31a1d4a, at the
corners given (the stopped-clock record on commit 85dc1bb, which changed only
the window its junctions are read over); PSRR and phase margin with the clock held are linearized
estimates at the worse pump phase.

3.1 Supply rejection, held and running
--------------------------------------

The psrr row's figure comes from the held clock with VPUMP driven at the
running pump's VPUMP/VIN, which the same deck measures by a 30 mV step of VIN
with the clock running. ``make psrr-transient`` runs the whole regulator with
the clock running, 25 mA load and a 50 mV, 10 kHz sine on VIN, and takes the
10 kHz component of VIN at the pin and of VOUT over one whole period. The
table sets the two side by side.

.. table:: Supply rejection at 10 kHz, 25 mA (dB)
   :name: table-psrr-running

   ========  =====  ==================  =============  ===============
   Corner    Range  Held, running gain  Clock running  Running - held
   ========  =====  ==================  =============  ===============
   tt        1.2 V  54.3                54.4           +0.1
   tt        1.5 V  52.5                52.6           +0.0
   ss_cold   1.2 V  57.9                57.0           -0.9
   ss_cold   1.5 V  56.1                54.6           -1.5
   ss_hot    1.2 V  58.1                57.4           -0.7
   ss_hot    1.5 V  46.8                45.6           -1.2
   ff_hot    1.2 V  52.5                52.6           +0.1
   ff_hot    1.5 V  50.6                50.7           +0.0
   ========  =====  ==================  =============  ===============

The held figures are the sign-off run's psrr row; the running ones are ``make
psrr-transient``. They agree within 1.5 dB everywhere and within 0.9 dB but
at ss_cold and ss_hot in the 1.5 V range, where the running figure is 1.5 and
1.2 dB lower; the cause of that difference at ss was not looked into
further. The worst running figure, 45.6 dB at ss_hot in the 1.5 V range,
keeps 5.6 dB above the 40 dB limit. The run took 35 minutes on eight cores.

3.2 Loop at no external load
----------------------------

``make loop-noload`` runs the loop bench with only the divider as load; the
phase_margin row starts at 0.1 mA.

.. table:: Phase margin at no external load (deg)
   :name: table-noload

   =====  ====  =======  ======  ======
   Range  tt    ss_cold  ss_hot  ff_hot
   =====  ====  =======  ======  ======
   1.2 V  57.4  65.9     52.6    48.4
   1.5 V  65.1  73.1     60.3    56.7
   =====  ====  =======  ======  ======

Every corner and range keeps 45 degrees or more at no load; the least is
48.4 degrees at ff_hot in the 1.2 V range, with 30.9 dB of gain margin. The
no-load start-up rows hold as well (settling 3.9 to 6.4 us, sign-off run).

3.3 Quiescent current against VIN
---------------------------------

``make quiescent-line`` runs the quiescent bench at tt, no load, at three
inputs. The row holds 300 uA at 1.80 V; the plan holds the same limit at
1.98 V.

.. table:: No-load input current at tt (uA)
   :name: table-iq-line

   =====  ======  ======  ======
   Range  1.65 V  1.80 V  1.98 V
   =====  ======  ======  ======
   1.2 V  252.2   265.6   282.6
   1.5 V  260.4   273.9   290.9
   =====  ======  ======  ======

The worst, 290.9 uA at 1.98 V in the 1.5 V range, is 9 uA under the limit.
It excludes the 2 uA bias current and the reference.

3.4 Clock stopped while enabled
-------------------------------

``make stopped-clock`` holds the clock high after 100 cycles with the
regulator enabled at 25 mA. The pump stops, VPUMP droops under the
amplifier's current, the detector trips and disables the amplifier, and the
output falls; the bench prints the largest forward bias of every well
junction over the run.

.. table:: Stopped clock, 25 mA
   :name: table-stopped

   =======================================  =====  =======  ======  ======
   Figure                                   tt     ss_cold  ss_hot  ff_hot
   =======================================  =====  =======  ======  ======
   READY low after the stop (us)            1.79   1.39     1.49    2.08
   VPUMP at 30 us (V)                       1.65   1.96     2.04    1.73
   Largest forward bias after the stop (V)  0.050  0.043    0.020   0.057
   =======================================  =====  =======  ======  ======

The figures are the same in both ranges to the digits shown. The output
ends below ground (-0.05 to -0.21 V) because the bench's ideal 25 mA sink
keeps drawing once the amplifier has pulled the gate low. The junctions are
read from the clock's stop: read over the whole run, the first few
nanoseconds after the preset operating point put 0.61 to 0.84 V on the
p-well to plate junction, for under 10 ns, a state that a chip never passes
through; the startup and powerup benches cover the pump's real first cycles.

3.5 Power-up with the amplifier's offset forced
-----------------------------------------------

``make powerup-offset`` repeats the power-up bench (EN high, VIN ramped from 0
to 1.8 V in 10 us, no load) with the reference moved by plus and minus 5 mV.
The accuracy mismatch rows of the sign-off run give a sigma of 0.21 to
0.24 % of the output, 1.3 to 1.4 mV at the input, so 5 mV is 3.5 sigma or
more of the input offset.

.. table:: Power-up with the offset forced
   :name: table-powerup-offset

   =======  ======  ======================  =============  =============  ========================
   Corner   Offset  Final, 1.2 / 1.5 V (V)  Settling (us)  Overshoot (%)  Largest forward bias (V)
   =======  ======  ======================  =============  =============  ========================
   tt       -5 mV   1.1862 / 1.4828         3.15 / 3.18    0.003          0.379
   tt       +5 mV   1.2062 / 1.5078         3.16 / 3.18    0.003          0.379
   ss_cold  -5 mV   1.1867 / 1.4834         5.33 / 5.37    0.003          0.402 / 0.416
   ss_cold  +5 mV   1.2067 / 1.5084         5.35 / 5.38    0.004          0.346 / 0.413
   ss_hot   -5 mV   1.1846 / 1.4807         5.06 / 5.10    0.005          0.388
   ss_hot   +5 mV   1.2046 / 1.5057         5.08 / 5.12    0.006          0.388
   ff_hot   -5 mV   1.1848 / 1.4809         1.27 / 1.30    0.025          0.393 / 0.397
   ff_hot   +5 mV   1.2048 / 1.5060         1.31 / 1.35    0.017          0.400 / 0.401
   =======  ======  ======================  =============  =============  ========================

The offset moves the final level by 20 to 25 mV and little else: settling
stays within 0.04 us of the unforced run and overshoot under 0.03 %, well
inside 10 us and 5 %. The well junctions reach 0.40 to 0.42 V in five of
the sixteen runs, the power-up event of section 2.12.

3.6 Mismatch
------------

``make mismatch`` runs the loop bench at 0.1 mA and the psrr bench over the
same 24 mismatch samples as the accuracy rows, at tt.

.. table:: 24 mismatch samples at tt
   :name: table-mismatch

   ==========================  =====  =======  ====  =====  ==============  ============
   Figure                      Range  Nominal  Mean  Sigma  Mean - 3 sigma  Least sample
   ==========================  =====  =======  ====  =====  ==============  ============
   Phase margin, 0.1 mA (deg)  1.2 V  86.1     86.2  0.29   85.4            85.6
   Phase margin, 0.1 mA (deg)  1.5 V  87.0     87.0  0.27   86.2            86.5
   PSRR at 10 kHz (dB)         1.2 V  54.3     54.3  5.6    37.5            46.5
   PSRR at 10 kHz (dB)         1.5 V  52.5     52.4  5.6    35.8            44.6
   Pump VPUMP/VIN              1.2 V  1.94     1.93  0.016  1.88            1.89
   Pump VPUMP/VIN              1.5 V  1.94     1.93  0.015  1.88            1.90
   ==========================  =====  =======  ====  =====  ==============  ============

The phase margin hardly moves. PSRR does: its repair cancels the pumped
rail's path by matching R_LS to R_REP and C_REP to C_LS, and mismatch of
those parts undoes part of the cancellation, so the samples spread from 44.6
to 66.9 dB. Taken in dB the spread is far from normal; taken on the linear
magnitude of VOUT/VIN, whose errors add, mean plus three sigma is 44.6 dB (1.2 V range)
and 42.8 dB (1.5 V range). Every sample meets 40 dB at tt, but ss_hot in the
1.5 V range starts 5.7 dB lower, so under mismatch it may not.

``make mismatch`` therefore also runs the psrr bench at ss_hot in the 1.5 V
range over the same 24 samples. The table below gives that run, ``signoff
sim`` on commit 60787ae with the extracted amplifier and divider. On commit
f1db779 four of the samples gave no figure (section 2.21); here every one
does.

.. table:: 24 mismatch samples at ss_hot, 1.5 V range
   :name: table-mismatch-ss-hot

   ===================  =======  =====  =====  ==============  ============
   Figure               Nominal  Mean   Sigma  Mean - 3 sigma  Least sample
   ===================  =======  =====  =====  ==============  ============
   PSRR at 10 kHz (dB)  46.05    46.08  0.46   44.70           44.92
   Pump VPUMP/VIN       2.081    2.080  0.019  2.023           2.039
   ===================  =======  =====  =====  ==============  ============

Every sample meets 40 dB, the least by 4.9 dB, and VPUMP moved by 0.62 % of
the VIN step or less over its last microsecond, inside the bench's 2 %. The
samples spread far less here than at tt in the table above, which was taken
on earlier circuits: at ss_hot the pass device's drain path sets the figure,
not the cancellation that mismatch undoes. The specification's psrr row is
set at the corners without mismatch and is met.

3.7 Crossings of the ranges
---------------------------

``make crossings`` runs each block's bench at the four crossings of the
specification's ranges that the sign-off corners leave out
(``benches/crossings.toml``): ss with resistors and capacitors low at -40 C and
1.65 V, ff with them high at 125 C and 1.98 V, ff at -40 C and 1.65 V, and ss
at 125 C and 1.98 V. Every block works at each; the figures that move most
are below.

.. table:: Block benches at the crossings
   :name: table-crossings

   ==================================  ==============  ==============  ===========  ===============
   Figure                              ss_cold_low_rc  ff_hot_high_rc  ff_cold      ss_hot_high_vin
   ==================================  ==============  ==============  ===========  ===============
   Clock: gate dead time (ns)          1.42            0.62            0.78         0.87
   Clock: own VIN current (uA)         81.5            103.5           83.2         101.6
   Pump: VPUMP, 65 uA (V)              2.903           3.569           2.912        3.587
   Pump: largest forward bias (V)      0.221           0.474           0.243        0.461
   Detector: release / trip (V)        2.733/2.551     2.713/2.527     2.730/2.551  2.715/2.525
   Amplifier: loop phase margin (deg)  102.1           106.7           101.3        107.6
   Amplifier: V1 margin, low (mV)      732             349             688          408
   Amplifier: systematic offset (mV)   -1.44           -3.23           -1.45        -2.92
   Divider: tap switch R_on (Ohm)      224             243             194          278
   ==================================  ==============  ==============  ===========  ===============

No block stops working and no row's limit is threatened. The pump's largest
forward bias at 125 C (0.47 V) is the start-up event of section 2.12, which
the junction rows already hold open; no further crossing case is added.

3.8 Load steps
--------------

``make loadsteps`` runs the 10 to 50 mA step with 1 us edges at the four
corners in both ranges, with the extracted amplifier and divider. It ran on
the working tree that became commit 2379712 before the detector's nodesets
of section 2.18 were added to it; they change no operating point that
converges without them.

.. table:: Load step undershoot (mV)
   :name: table-loadsteps

   ===========  ====  =======  ======  ======
   Range        tt    ss_cold  ss_hot  ff_hot
   ===========  ====  =======  ======  ======
   1.2 V range  14.3  11.8     21.5    18.0
   1.5 V range  16.8  14.4     28.9    20.4
   ===========  ====  =======  ======  ======

The stretch row (1.5 V range) has a limit of 150 mV. On the schematics the
1.5 V range gave 15.9, 13.8, 27.5 and 19.6 mV.

3.9 Output ripple
-----------------

``make ripple`` runs the regulator at 50 mA with the clock running and reads
40 clock periods from 6 us on: the output's peak to peak and its components
at the clock frequency and at twice it, where the doubler's two phases each
deliver a charge packet. Same netlists and run as section 3.8.

.. table:: Output ripple at 50 mA
   :name: table-ripple

   ===========  ========  =================  ===========  ===========
   Range        Corner    Peak to peak (mV)  20 MHz (uV)  40 MHz (uV)
   ===========  ========  =================  ===========  ===========
   1.2 V range  tt        0.88               20           418
   1.2 V range  ss_cold   0.74               28           342
   1.2 V range  ss_hot    0.53               17           241
   1.2 V range  ff_hot    0.96               4            446
   1.5 V range  tt        0.88               20           414
   1.5 V range  ss_cold   0.57               18           246
   1.5 V range  ss_hot    0.39               5            106
   1.5 V range  ff_hot    0.98               4            449
   ===========  ========  =================  ===========  ===========

The second harmonic carries the ripple: the two phases transfer nearly
equal charge, so the clock's own tone stays below 30 uV. The ripple is
under 1 mV peak to peak, 0.08 % of the output, everywhere.

3.10 The model
--------------

The model bench's figures at every corner and range are those of the
sign-off run in the datasheet: with the extracted core, model PSRR at
10 kHz within -0.27 to +0.08 dB of the transistors' and output noise of 38.5
to 61.5 uVrms from 10 Hz to 100 kHz. The datasheet's model curves (PSRR, DC
error and noise density at every corner) come from that run's model files.
``doc/model_psrr.png`` and ``doc/model_dc_error.png`` are older: they were
made by ``make model-plots`` on commit 31a1d4a (the model bench at tt,
both ranges, schematic netlists), the first with the model's PSRR with the
clock held and running beside the transistors' held-clock point at 10 kHz,
the second with the DC error against load at 1.65 and 1.98 V in both
ranges.

3.11 Supply rejection against frequency
---------------------------------------

``make psrr-curve`` runs the psrr bench's held-clock method from 10 Hz to
10 MHz at every corner and range (25 mA, VPUMP driven at the running pump's
VPUMP/VIN, the worse phase at each point), the model bench at the same
corners, and the running-clock bench at 10 and 100 kHz at tt and ss_hot.
It ran on the extracted core of commit 39ade10 and made
``doc/psrr_curve.png``. The table gives the transistors with the clock held,
the model with the clock running, and the transistors with the clock
running (dB, 25 mA).

.. table:: PSRR against frequency, held, model and running
   :name: table-psrr-curve

   =======  =====  =======  ========  ========  =========  ===========  =========  ==========  ============  ==========
   Corner   Range  1k held  1k model  10k held  10k model  10k running  100k held  100k model  100k running  Least held
   =======  =====  =======  ========  ========  =========  ===========  =========  ==========  ============  ==========
   tt       1.2 V  51.5     51.4      51.3      51.1       51.3         27.2       27.4        28.6          -6.7
   tt       1.5 V  49.6     49.5      49.4      49.3       49.5         25.3       25.5        26.7          -6.5
   ss_cold  1.2 V  55.4     55.3      54.9      54.8       --           24.1       24.4        --            -8.5
   ss_cold  1.5 V  53.7     53.6      52.8      52.6       --           22.3       22.4        --            -7.6
   ss_hot   1.2 V  55.6     55.4      53.7      53.6       53.3         21.5       22.0        22.5          -7.1
   ss_hot   1.5 V  53.7     53.7      45.4      45.4       44.3         18.5       18.5        18.0          -5.1
   ff_hot   1.2 V  49.0     48.8      48.8      48.6       --           29.4       29.5        --            -5.5
   ff_hot   1.5 V  47.1     46.9      46.9      46.7       --           27.5       27.6        --            -5.5
   =======  =====  =======  ========  ========  =========  ===========  =========  ==========  ============  ==========

The model with the clock held follows the transistors' held curve within
0.4 dB up to 100 kHz and 0.7 dB up to 10 MHz, and the running-clock points
fall within 1.4 dB of the held curve at 10 and 100 kHz. Rejection is flat to
about 10 kHz and falls by about 20 dB a decade above the loop's crossing.
Above a few hundred kHz the held curve drops below 0 dB (at worst -8.5 dB at
ss_cold), because it drives VPUMP at the pump's low-frequency VPUMP/VIN at
every frequency, while the running pump follows VIN only up to its refresh
bandwidth (about 360 to 410 kHz in the model); the model's running curve
keeps 1.9 to 6.2 dB at 10 MHz, with a peak near 4 MHz. The 1 kHz running
point was not taken: one period of 1 kHz is 1 ms of the running pump, about
four CPU-hours a run here; at 1 kHz the held curve and the model's running
curve lie within 0.3 dB of their 10 Hz values at every corner.

3.12 VIN held in the pump-ready window
--------------------------------------

The held_vin bench, whose row signs off at ss_hot and ff_hot, raises VIN
with EN high at the power-up bench's rate (vdd in 10 us) to a level and
holds it for 10 us, in the 1.2 V range with no load or 24 Ohm (50 mA at
1.2 V). It counts READY's changes of state after the ramp, read against
VPUMP with a band from 0.4 to 0.6 of it, and prints VOUT's peak and VPUMP's
extremes over the hold. The runs below are ``signoff sim`` on the extracted
core of commit 60787ae, except the runs without the dummy, which were taken
on commit bb57b27.

The detector's window is the VIN range in which the pump, loaded by the
dummy, settles between the trip and the release: about 1.43 to 1.52 V at
ss_hot and 1.45 to 1.54 V at ff_hot, from a run with VIN raised in 40 mV
steps of 4 us. The row holds two levels. At 1.455 V the loaded pump settles
2 mV above the trip at ff_hot and 51 mV above it at ss_hot. There,
with the dummy's mirror disconnected, READY changed state 5 times at ff_hot:
the pump without its load reached the release, and the amplifier's current
then pulled VPUMP below the trip. At 1.55 V the loaded pump settles just
above the release at both corners, so the handover itself runs with VPUMP
close to its threshold.

.. table:: VIN held 10 us, 1.2 V range
   :name: table-held-vin

   ======  =======  =========  =============  ===========  ===========  =========
   Corner  VIN (V)  Load (mA)  READY changes  VPUMP at     Least VPUMP  VOUT peak
                                              release (V)  after (V)    (V)
   ======  =======  =========  =============  ===========  ===========  =========
   ss_hot  1.455    0          0              --           --           0.242
   ss_hot  1.455    50         0              --           --           0.031
   ss_hot  1.55     0          1              2.754        2.752        1.189
   ss_hot  1.55     50         1              2.756        2.753        1.189
   ff_hot  1.455    0          0              --           --           0.276
   ff_hot  1.455    50         0              --           --           0.056
   ff_hot  1.55     0          1              2.708        2.705        1.193
   ff_hot  1.55     50         1              2.699        2.691        1.193
   tt      1.455    0          0              --           --           0.132
   tt      1.455    50         0              --           --           0.007
   tt      1.55     0          1              2.750        2.750        1.194
   tt      1.55     50         1              2.750        2.743        1.194
   ======  =======  =========  =============  ===========  ===========  =========

At 1.455 V READY stays low and VPUMP ends the hold at 2.571 V (ss_hot),
2.526 V (ff_hot) and 2.557 V (tt), between the trip and the release. After
a release VPUMP dips by 8 mV at most and then rises by up to 0.17 V, since
the dummy goes off at once and the amplifier's current comes up over about a
microsecond; its lowest point stays 0.16 V or more above the trip. VOUT
rises with the soft start to its final level without overshoot.

Without the dummy load the chatter is confined to a narrow band near the
trip: at ss_hot READY changed state 3 times at 1.43 V and once at 1.44 to
1.47 V, and at ff_hot 5 times at 1.45 and 1.455 V and once at 1.46 V, with
0 at 1.44 V. A run took 40 to 45 s of CPU here, so the row's eight runs
take about 6 CPU-minutes.

3.13 Output short
-----------------

The short bench starts from the preset state at 25 mA, shorts the output to
ground through 0.1 Ohm from 2 to 12 us, and runs to 18 us with the 25 mA
load still on. The held current is read as clock-period means of the input
current from 2 us into the short to its end. The figures below come from the
sign-off run of commit 60787ae, on the extracted amplifier and divider, each
cell giving the 1.2 V range, then the 1.5 V range.

.. table:: Short bench, 1.2 V and 1.5 V range
   :name: table-short

   ==================================  ===========  ===========  ===========  ===========
   Figure                              tt           ss_cold      ss_hot       ff_hot
   ==================================  ===========  ===========  ===========  ===========
   Held input current, least (mA)      206.4/206.4  185.0/185.0  206.5/206.5  231.7/231.7
   Held input current, most (mA)       206.6/206.6  185.2/185.1  207.0/207.0  231.9/232.0
   Peak to peak of the held (%)        0.11/0.10    0.10/0.05    0.23/0.21    0.12/0.13
   Peak in the first 1 us (mA)         622/717      638/780      530/608      603/684
   Least VPUMP in the short (V)        3.154/3.143  2.906/2.866  2.872/2.872  3.418/3.410
   Most G2 above VPUMP (V)             -0.12/-0.03  -0.12/0.02   -0.03/0.07   -0.14/-0.06
   Settling after release (us)         0.97/1.24    1.30/1.64    1.09/1.42    0.71/0.92
   Overshoot after release (%)         0.05/0.04    0.03/0.02    0.02/0.01    0.06/0.05
   ==================================  ===========  ===========  ===========  ===========

Every short row is met. The limit holds 185 to 232 mA, 130 to 300 mA being
the window, and the least VPUMP keeps 0.32 V above the detector's highest
trip. With R_REF drawn at a quarter of its length (the planted fault) the
bench held 72.5 mA at tt in the 1.5 V range, and the short_typical row
failed.

``make short-startup`` enables the regulator with the output already
shorted through 0.1 Ohm. Run with ``signoff sim`` on commit 60787ae, at every
corner and in both ranges READY rose once and stayed high, and the current
was held at the short bench's level.

.. table:: Start-up into a short, both ranges alike
   :name: table-short-startup

   ==================================  ======  =======  ======  ======
   Figure                              tt      ss_cold  ss_hot  ff_hot
   ==================================  ======  =======  ======  ======
   Held input current (mA)             206.5   185.1    206.7   231.8
   READY's rise after EN (us)          1.27    3.03     1.94    0.79
   Least VPUMP after READY (V)         2.971   2.839    2.869   3.128
   ==================================  ======  =======  ======  ======

The block adds no offset and little current. On commit a1a14cb at tt the
regulate bench gave -0.358 % against -0.353 % without the block, the
accuracy bench -0.413 to -0.315 % against -0.414 to -0.314 %, and the
no-load input current at 1.98 V rose by 2.9 uA. With the soft start's bias
branch of section 2.25 as well, the sign-off run of commit 60787ae gives
279 uA at 1.80 V and 296 uA at 1.98 V in the 1.5 V range, under the 300 uA
of the quiescent and quiescent_high_vin rows.

4. Layout and extraction
========================

4.1 Drawn blocks
----------------

The error amplifier with its compensation and the feedback divider are
drawn by ``layout/error_amp.tcl`` and ``layout/feedback_divider.tcl``, which
Magic runs in batch (``make layout``) to place the kit's devices through its
sky130 device generators and wire them. The generators draw every device at
the origin whatever the box, so each device is drawn into a cell of its own,
placed with ``getcell`` and flattened before the wiring.

In the amplifier the input pair is a row of A B B A halves (four 25/2 um
fingers each) with a dummy finger at each end and the soft-start input as
one more 25/2 um finger inside the left dummy, so each half of the pair has
the same neighbour, its wells on TAIL and a TAIL
n-tap guard ring around the row. Magic's latch-up rule (P diffusion within
15 um of an N tap) fails on the 25 um fingers with the ring alone, so n-taps
also sit in every gap of the row. The mirror is D A B B A D, the replica and
level-shift NMOS are D lh rep ls ls rep lh D, and the level-shift PMOS D lh ls
ls lh D. R_LS and R_REP are interleaved strips of res_high_po 0.35 um with a
dummy strip at each end, Rz is res_high_po 0.69 um, and each MIM capacitor is
four units of at most 30 um a side (the schematic lists the four units, sized
so that plate and edge give the capacitance of the single plate that it had
before). The soft start's ramp mirror sits in a PMOS row of its own, since
one more track in the second-stage row put its 10 um fingers past the 15 um
latch-up distance from their n-tap. Every port is labelled on metal 3, V1
among them as the current limit's input, and G2, TAIL and REFSS are
labelled as well, since the whole-regulator benches probe them.

In the divider the ten string units and a dummy at each end are one
generator array of res_high_po 5.73 x 65 um, so pitch and orientation are
equal; the dummies have both ends on GND, which LVS drops as shorted. Units
are joined alternately at the top and bottom in metal 1, each tap comes out
on a metal 2 stub, and tap5 and tap4 run in metal 3 to the four tap
switches, which sit in a row beside the string with each PMOS's ring tied
to its own tap.

.. table:: Drawn blocks (``signoff run`` of each block's configuration, commit 60787ae)
   :name: table-layout

   ================  ===========  ===========  =============  ===============
   Block             Area (um2)   Wiring (fF)  LVS            Magic and KLayout DRC
   ================  ===========  ===========  =============  ===============
   error_amp         38,667       2,266        56 devices     0 errors
   feedback_divider  7,568        87           14 devices     0 errors
   ================  ===========  ===========  =============  ===============

Together they take 0.046 mm2, about five times the plan's 0.01 mm2. In the
amplifier R_LS and R_REP are unfolded strips up to 142 um long (the
soft-start resistor left with the soft start's move into the amplifier),
and the four MIM capacitors (8,800 um2)
sit beside the transistors instead of over them. Folding the strips and
placing the capacitors over the transistor rows is the way to the plan's
figure; area is reported and gates no row.

4.2 Extracted netlists in the loop
----------------------------------

Both blocks carry their layout key in ``signoff/dill_boost.toml``, so every
whole-regulator row, the mismatch rows and the model bench simulate their
extracted netlists, and each has its own configuration of kind analog
(``signoff/error_amp.toml``, ``signoff/feedback_divider.toml``) with the
locked row on the block alone. Their wire-estimate capacitors left the
schematics. The other blocks are still simulated from their schematics.

Magic gives each finger of a transistor its own instance: the amplifier's
26 transistors and their dummies came out as 98, and the runs took about twice
their CPU time (``make typical``: 47.7 CPU-minutes against 25.7 on the
schematics). ``layout/merge_fingers.py`` writes Magic's netlist back with
one instance a device (fingers of the same gate, body, size and pair of
diffusion nets as one instance with nf, widths and junctions summed, every
parasitic capacitor kept, shorted dummies left out), and the configurations
name that file as the amplifier's extracted netlist, which signoff matches
against the schematic again. The regulate bench at tt gives -0.3530 % from
the merged netlist, the same as from Magic's, and -0.3233 % on the
schematics; it took 42 s of CPU alone on the merged netlist, and 105 s on
Magic's within ``make typical``, eight runs at a time.

The amplifier's bench (``benches/blocks/error_amp_loop.sp``) drives the
kit's nfet_05v0_nvt at the pass device's sizes instead of the pass_device
cell, because a cell in a bench that has no layout holds the row to the
schematic. Its loop phase margin is the worst of 0.1, 25 and 50 mA in both
ranges.

4.3 Planted layout faults
-------------------------

Two planted faults patch a layout script in a copy and remake the layout
there. ``tests/faults/pair_drain_crossed.patch`` draws the drains of the
right-hand half of the VREF input device onto MIR, a wire of the pair's
centroid crossed to the wrong net, and is caught by LVS in
``signoff/error_amp.toml``. ``tests/faults/divider_taps_swapped.patch``
swaps the range taps in the divider's schematic and layout alike, so that
LVS still matches, and is caught by the function row of the whole regulator
on the extracted divider.

5. CPU time
===========

Each run's CPU time is read as the time from its command file to its last
output in the sign-off run's folders, since every run is one single-threaded
ngspice; summed, these come within a few percent of the CPU time that
``.ci/run`` prints. The first column is the clean-clone run of commit
4b877fd, with the extracted core and three runs at a time (139.4
CPU-minutes for the whole ``.ci/run``, 2974 s of wall time). The second is
``make check`` in the working tree of commit 60787ae, three runs at a time,
with two more record runs sharing the eight cores: 87.1 CPU-minutes
(user and system) and 1890 s of wall time for the tests, the layout, the
three sign-off runs and the datasheet check. The short, held-VIN and
quiescent-at-1.98-V rows and the limit's planted fault are new there. The
clean-clone run of ``.ci/run`` on commit 296e008, with the same circuits
and benches and the machine otherwise idle, printed 94.4 CPU-minutes and
2043 s of wall time, and passed; that of commit 32dc02c, which changed only
the post-processing of two benches, printed 99.3 CPU-minutes and 2125 s,
and passed.

.. table:: CPU time of each bench in the sign-off run
   :name: table-cpu

   ==========================  ====  =================  =================  ================
   Bench                       Runs  4b877fd, each (s)  60787ae, each (s)  60787ae, total (s)
   ==========================  ====  =================  =================  ================
   accuracy                    28    144.7              61.5               1722
   model                       8     97.8               60.1               481
   startup                     16    67.1               29.5               471
   short                       8     --                 57.9               463
   loop                        32    23.2               11.9               382
   held_vin                    8     --                 42.7               342
   powerup                     8     55.3               39.0               312
   psrr                        8     52.1               37.4               299
   dropout                     2     73.7               53.1               106
   quiescent                   4     31.4               19.1               76
   regulate                    4     43.4               18.5               74
   loadstep                    4     25.8               18.3               73
   All benches                 130                                         4802
   ==========================  ====  =================  =================  ================

The four planted faults rerun their rows in 142 s of wall time. The same
decks ran at about half the CPU time per run that they took on commit
4b877fd, though none of the old benches changed in a way that explains
more than a few percent (the held-clock operating points of section 2.24
save about a quarter of the loop bench). The machine's speed moves this
much between runs, as the paragraph below records for an earlier pair, so
the budget is judged on the CPU line that ``.ci/run`` prints on a clean
clone.

The decks of commit 4b877fd, run the hour before it from the clean clone of
commit 39ade10 (the same circuits, benches and figures, and the datasheet check
passed there too), took 220.0 CPU-minutes and 4646 s: every run took about
1.5 times as long (accuracy 208 s a run), while two record runs of the
running clock shared the machine for its first 40 minutes. Just after it,
a regulate run at tt alone took 30.8 s of CPU, against 41.5 s for the same
deck an hour and a half before with two record runs beside it. The CPU
time of a run on this machine therefore moves by half between runs of the
same deck, and the 150-minute budget holds with about
7 % to spare in a quiet run and not in a loaded one.

What took the schematic run from the 176 CPU-minutes that the review
measured (finding 26) to 132, at the same rows, corners and samples:

* accuracy as four transients from the preset state instead of one 33 us
  transient with releases and falls in VIN (section 2.16);
* the held-clock transients: 40 periods a phase in the loop bench (was 100),
  and 60 in the psrr bench's second phase, which starts at the final VIN,
  beside 142 in the first, which carries the VIN step; at the points
  checked (``signoff sim`` at tt, ss_cold, ss_hot and ff_hot) the phase
  margins moved by less than 0.1 degree and the psrr figure by less than
  0.1 dB against those recorded before;
* AC sweeps over the band each bench reads: 1 kHz to 1 GHz for the loop,
  1 kHz to 100 kHz for PSRR (each ``ac`` also solves its own operating
  point, about 3.4 s here);
* Newton tolerances of 10 uV and 100 pA in the settled-output benches
  (section 2.11);
* dropout 23 us (was 27), its fast ramp now ending at 1.65 V; start-up
  runs 14 us again (section 2.19);
* fewer runs at a time: on this machine's eight cores, eight runs at a time
  made each run's CPU time a third longer (accuracy at tt: 104 s alone,
  115 s four at a time, 139 s eight at a time).

The extracted core kept the cost within 5 % of the schematics only because
the amplifier's fingers are merged into one instance a device (section
4.2). With two cores the 139.4 CPU-minutes would take about 70 minutes of
wall time, inside the 120 minutes that a CI run is given.
