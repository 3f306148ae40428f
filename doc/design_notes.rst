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

   =================  ======  =======  ======  ======
   Figure             tt      ss_cold  ss_hot  ff_hot
   =================  ======  =======  ======  ======
   PH rise (ns)       2.38    4.04     3.55    1.71
   PH fall (ns)       2.35    3.01     3.97    2.07
   ENH, SELH level    VPUMP   VPUMP    VPUMP   VPUMP
   Own VIN current    92 uA   83 uA    85 uA   106 uA
   =================  ======  =======  ======  ======

The edges and levels were measured before the non-overlap gates were removed;
the output stages are unchanged. The own VIN current is about twice the 40 uA
planned for the clock generator. It is dominated by the output stages' gate and
junction charge, which the 5 ns edge at the slow corners sets, and by the
bottom-plate parasitic of each flying capacitor. The whole regulator still
meets its quiescent limit (section 3).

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

The input pair is 200/2 um (400 um2 a device), the mirror 8/6 um (gm 0.40 of
the pair's at tt), and the second stage a 200/1 um PMOS over a 90/2 um sink of
45 uA. The level shift is a 570 kOhm R_LS carrying about 2 uA, copied from the
replica branch (10/1 um PMOS, 570 kOhm, 4/6 um NMOS), with 2.7 pF across it.
Cc is 4 pF, Rz 14.6 kOhm. The soft start is 146 kOhm and 6.7 pF on the
reference input, held at ground by ENB.

The tail branch is source-degenerated so that its current rises about 25 %
from -40 to 125 C. With a constant tail the loop UGF spread from ss_hot in the
1.5 V range to ss_cold in the 1.2 V range was 2.16 times, the whole of the 0.6
to 1.3 MHz window; the rising tail brings it to 1.8 times.

The error_amp bench closes the loop through the real pass device at 25 mA in
the 1.5 V range, with VPUMP from a source at 2 VIN - 0.35 V.

.. table:: Error amplifier bench, 1.5 V range, 25 mA
   :name: table-amp

   =========================  ======  =======  ======  ======
   Figure                     tt      ss_cold  ss_hot  ff_hot
   =========================  ======  =======  ======  ======
   DC gain (dB)               85.9    84.4     82.4    84.8
   Loop UGF (MHz)             1.04    0.88     0.64    1.14
   Loop phase margin (deg)    97.8    101.5    95.6    91.7
   gm2 (uS)                   714     858      588     569
   V1 margin, low (mV)        818     852      648     774
   V1 margin, high (mV)       852     957      778     692
   Current from VPUMP (uA)    62.1    59.7     63.3    66.5
   =========================  ======  =======  ======  ======

In the 1.2 V range the ss_cold loop UGF is 1.19 MHz, under the 1.3 MHz
ceiling. The GATE pole at ff_hot is about 1.8 MHz (gm2 of 569 uS into about
50 pF), 1.6 times the UGF rather than the 2 times planned, and the phase margin
there is still above 65 degrees.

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
3 us. The first segments now end at 12 and 14 us, and the accuracy segments
after a step in VIN or a load release are 7 and 8 us long.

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
