==========================
dill-boost design notes
==========================

1. Blocks as built
==================

The regulator is built as first-cut transistor blocks on the SKY130 kit. Every
device on VIN or above is a 5 V device, the pass device is the native
nfet_05v0_nvt, capacitors are cap_mim_m3_1 and resistors res_high_po. Each MOS
carries junction areas, and routing is represented by capacitors marked as wire
estimates. The figures in this section come from the block benches in
``benches/blocks`` (``make blocks``), run on the schematics.

1.1 Clock generator
-------------------

CLK, EN and SEL are buffered on VIN. Two NAND gates combine the buffered clock
and its complement with EN and drive a three-stage taper into each bottom plate
(final stage PMOS 170 um, NMOS 50 um, L = 0.5 um). EN low holds both phases
low. EN and SEL are shifted to the VPUMP domain by cross-coupled PMOS latches
(0.42/2 um) with 4 um NMOS pull-downs, followed by inverters on VPUMP.

The phases are complementary rather than non-overlapping (section 2.1). The
table below gives the clock_gen bench at each corner it was run, with the
6.8 pF flying-capacitor load.

.. table:: Clock generator bench
   :name: table-clock

   ==========================  ======  =======  ======  ======
   Figure                      tt      ss_cold  ss_hot  ff_hot
   ==========================  ======  =======  ======  ======
   PH rise (ns)                2.38    4.04     3.55    1.71
   PH fall (ns)                2.35    3.02     3.97    2.07
   Gap at VIN/2, rising (ns)   -0.17   0.30     -0.43   -0.33
   Gap at VIN/2, falling (ns)  -0.59   -0.33    -1.05   -0.67
   ENH, SELH level             VPUMP   VPUMP    VPUMP   VPUMP
   ==========================  ======  =======  ======  ======

A negative gap means the phases cross above half of VIN. The clock
generator's own VIN current, measured with 0.6 pF on each phase before the
non-overlap gates were removed, was 92 uA at tt and 83 to 106 uA at the other
corners, about twice the 40 uA planned. It is dominated by the output
stages' gate and junction charge, which the 5 ns edge at the slow corners
sets, and by the bottom-plate parasitic of each flying capacitor. The whole
regulator still meets its quiescent limit (section 3).

1.2 Charge pump
---------------

Flying capacitors are 58 x 58 um (6.8 pF), the reservoir 240 x 240 um (115 pF,
102 pF at the low capacitance corner). The precharge pair (10/0.5 um) sits in an
isolated p-well with its body on VIN, and the output pair (30/0.5 um) has its
n-well on VPUMP. The metal 3 plate faces PH, so its substrate capacitance loads
the clock driver and not the pumped node. A plate parasitic of 5 % of CF is
placed on every plate.

The charge_pump bench drives the phases from pulse sources (complementary,
3 ns edges) and loads VPUMP with 65 uA.

.. table:: Charge pump bench, 65 uA load
   :name: table-pump

   =========================  ======  =======  ======  ======
   Figure                     tt      ss_cold  ss_hot  ff_hot
   =========================  ======  =======  ======  ======
   VPUMP at the corner's VIN  3.240   2.985    2.974   3.516
   VPUMP at VIN = 1.60 V      2.857   2.881    2.876   2.813
   Ripple (mV peak to peak)   7.7     5.4      5.6     11.3
   Rise to 2 % (us)           1.56    2.31     1.76    1.26
   Loss beyond 2 x load (uA)  56      47       50      68
   =========================  ======  =======  ======  ======

1.3 Error amplifier
-------------------

The input pair is 200/2 um (400 um2 a device) with its wells on the tail, the
mirror 8/6 um (gm 0.40 of the pair's at tt), and the second stage a 200/1 um
PMOS over a 90/2 um sink of 45 uA. The level shift is R_LS (about 610 kOhm) carrying
about 2 uA copied from the replica branch (10/1 um PMOS, R_REP of 570 kOhm,
4/6 um NMOS), with 2.7 pF across it. Cc is 3.7 pF, Rz 14.6 kOhm. The soft
start is 146 kOhm and 6.7 pF on the reference input, held at ground by ENB.

The tail branch is source-degenerated so that its current rises about 25 %
from -40 to 125 C. With a constant tail the loop UGF spread from ss_hot in the
1.5 V range to ss_cold in the 1.2 V range was 2.16 times, the whole of the 0.6
to 1.3 MHz window; the rising tail brings it to 1.9 times.

The error_amp bench closes the loop through the real pass device at 25 mA in
the 1.5 V range, with VPUMP from a source at 2 VIN - 0.35 V. The table below
gives its figures at each corner.

.. table:: Error amplifier bench, 1.5 V range, 25 mA
   :name: table-amp

   =========================  ======  =======  ======  ======
   Figure                     tt      ss_cold  ss_hot  ff_hot
   =========================  ======  =======  ======  ======
   DC gain (dB)               86.3    85.3     82.7    84.3
   Loop UGF (MHz)             1.03    0.88     0.62    1.10
   Loop phase margin (deg)    96.7    100.6    94.7    90.5
   gm2 (uS)                   714     858      588     569
   V1 margin, low (mV)        732     800      568     647
   V1 margin, high (mV)       593     750      543     373
   Systematic offset (mV)     -0.73   -0.92    -1.33   -0.46
   Current from VPUMP (uA)    62.2    59.7     63.3    66.5
   =========================  ======  =======  ======  ======

In the 1.2 V range the ss_cold loop UGF is 1.20 MHz, under the 1.3 MHz
ceiling. The GATE pole at ff_hot is about 1.8 MHz (gm2 of 569 uS into about
50 pF), 1.6 times the UGF rather than the 2 times planned, and the phase margin
there is still above 65 degrees at every load.

1.4 Feedback divider
--------------------

Ten units of res_high_po 5.73 x 65 um (3.75 kOhm each) form the 37.5 kOhm
string, with taps at 0.5 and 0.4. Each tap switch is a 10/0.5 um NMOS with its
gate on SELH or SELHB, beside a 10/0.5 um PMOS in its own well.

.. table:: Feedback divider bench
   :name: table-divider

   ==============================  =======
   Figure                          ss_cold
   ==============================  =======
   Ratio, 1.2 V range              0.5000
   Ratio, 1.5 V range              0.4000
   Tap switch on-resistance (Ohm)  198
   String current at 1.5 V (uA)    36.0
   ==============================  =======

The tap gates were at 2 VIN - 0.4 V (2.9 V) for this run.

1.5 Pass device
---------------

One nfet_05v0_nvt instance, W = 16,000 um in 160 fingers of 100 um, L = 0.9 um,
body on GND.

2. Design failures met
======================

2.1 Non-overlapping phases return charge through the pump
----------------------------------------------------------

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

With the kit's p-well to deep n-well diode placed on each precharge NMOS, the
operating point solved but the transient made no progress in five minutes. The
diode is left out of the netlist. It is reverse biased in every state that the
benches reach (VPUMP at or above VIN).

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

3. Whole-regulator records
==========================

3.1 Supply rejection with the clock running
-------------------------------------------

``make psrr-transient`` runs the whole regulator at tt with the clock running,
25 mA load and a 50 mV, 10 kHz sine on VIN, and takes the 10 kHz component of
VIN at the pin and of VOUT over one whole period. The table below sets it
beside the held-clock row's linearized estimate from the psrr bench, both on
the schematic.

.. table:: Supply rejection at 10 kHz, 25 mA, tt
   :name: table-psrr-running

   ============  ===================  ==================================
   Range         Clock running (dB)   Clock held, linearized (dB)
   ============  ===================  ==================================
   1.2 V         46.8                 69.5
   1.5 V         44.8                 66.7
   ============  ===================  ==================================

The held-clock estimate is optimistic because VPUMP then follows VIN only
through CF/(CF + CR), whereas the running pump makes it follow 2 VIN.

3.2 Loop at no external load
----------------------------

``make loop-noload`` runs the loop bench with only the divider as load. The
phase margin is recorded here beside the phase_margin row, which starts at
0.1 mA. The table below gives the worse pump phase, a linearized estimate
with the clock held, on the schematic.

.. table:: Phase margin at no external load (deg)
   :name: table-noload

   ==========  ======  =======  ======  ======
   Range       tt      ss_cold  ss_hot  ff_hot
   ==========  ======  =======  ======  ======
   1.2 V       51.6    58.4     46.5    44.3
   1.5 V       59.8    66.4     54.4    52.8
   ==========  ======  =======  ======  ======

The ff_hot point in the 1.2 V range is 0.7 degrees under the 45 degree target
for no load; it was 45.3 degrees before Cc was trimmed to 3.7 pF (section 2.8).
The crossing there is 0.84 MHz, against a no-load output pole set by the
divider's 32 uA into 200 pF. The make target exits non-zero on that point,
because signoff holds it to the row's 45 degree limit.
