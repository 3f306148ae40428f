==========================
dill-boost design review
==========================

1. Findings
===========

The architecture was reviewed before any design work, by reading and hand
calculation from the kit's model cards, with no simulation. Each finding below
gives the failing case that was shown, its severity, the fix made in the
architecture and the bench or test that covers it, with its present result.
Unless a result says otherwise it comes from the sign-off run of `make check`
on commit 66bb064, on the schematic netlists, and a figure over corners gives
the worst one.

.. list-table:: Review findings
   :name: table-review
   :header-rows: 1
   :widths: 4 24 14 22 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 1
     - A PMOS source-follower level shift cannot place V1 at every corner: 1.4 V of spread against a 1.1 V window
     - breaks function, accuracy, psrr and loop at a corner
     - Replica-biased resistive level shift: the shift is VPUMP - VSG2 - VGS(mirror), so V1 sits at the mirror's VGS
     - error_amp bench, V1 margins at ss_cold 1.65 V and ff_hot 1.98 V; accuracy rows at every corner
     - V1 margins 800/750 mV (low/high) at ss_cold and 647/373 mV at ff_hot (block bench, design notes 1.3); accuracy rows met, -0.25 to -0.09 %
   * - 2
     - Pump precharge stalls at ss_cold with the NMOS body on GND: VPUMP 2.2 to 2.7 V, dropout 135 to 195 mV
     - breaks dropout, threatens accuracy and start-up
     - Precharge pair in an isolated p-well with its body on VIN; plate parasitics in the VPUMP budget
     - charge_pump bench at ss_cold, 1.60 and 1.65 V, 65 uA; dropout row
     - VPUMP 2.985 V at 1.65 V and 2.881 V at 1.60 V (block bench); dropout 35 mV at ss_cold, 57 mV at ss_hot
   * - 3
     - With the clock held VPUMP is a capacitive node that the second stage's current swings: held PSRR 32 to 36 dB at ss_hot, 1.5 V range
     - breaks psrr and model_psrr
     - Replica shift; W of 16,000 um or more; reservoir of 100 pF or more; phase margin read at the highest 0 dB crossing
     - psrr row at ss_hot in the 1.5 V range; model_psrr row; loop bench
     - psrr 47.4 dB at ss_hot, 1.5 V range; model_psrr pending, as the model is not built
   * - 4
     - UGF from a fixed bias spreads 2.1 times, leaving 0.47 MHz at ss_hot in the 1.5 V range
     - breaks psrr at ss_hot, 1.5 V range
     - UGF budgeted per corner and range: 0.6 MHz or more at ss_hot 1.5 V, 1.3 MHz or less at ss_cold 1.2 V
     - psrr and phase_margin rows at every corner and range
     - Loop UGF 0.62 MHz at ss_hot 1.5 V and 1.20 MHz at ss_cold 1.2 V (block bench); psrr 47.4 dB or more, phase margin 68.4 deg or more
   * - 5
     - In the held AC operating point the cross-coupled switches form a latch, and Newton lands on its midpoint
     - breaks the psrr and loop benches
     - Top plates set by .nodeset from the held transient; the bench fails beyond 20 mV
     - The psrr and loop benches' operating-point check and its tests
     - Every held-clock run within 20 mV; none fell back to gmin stepping (design notes 2.2)
   * - 6
     - Tap gates driven from VIN are nearly off at ss_cold: R_on of 125 kOhm or more, FB pole at 0.6 to 1.5 MHz
     - breaks phase_margin at ss_cold
     - Tap switches driven from the VPUMP domain (SELH, SELHB)
     - phase_margin at ss_cold; feedback_divider bench, R_on at ss_cold
     - R_on 198 Ohm at ss_cold (block bench); phase margin 86 deg or more at ss_cold
   * - 7
     - With the clock running VPUMP follows 2 VIN, so the running PSRR is 29 to 37 dB
     - datasheet figure below the limit; row unaffected
     - Replica-referenced shift; running-clock PSRR recorded beside the row, target 40 dB
     - make psrr-transient, recorded in the design notes
     - 46.8 dB (1.2 V range) and 44.8 dB (1.5 V range) at tt with the clock running (design notes 3.1)
   * - 8
     - .noise with fully-on 5 V NMOS switches reads low or nan
     - breaks the noise figure
     - Fully-on switches kept out of .noise decks; the model adds 4 k T R_on
     - Model tests; output_noise row
     - Not built: the model and its bench stand in signoff/pending
   * - 9
     - The no-load output pole is below the UGF at 125 C, so no-load start-up overshoots 8 to 11 %
     - breaks startup_overshoot at no load
     - 37.5 kOhm divider; soft start on VREF; Cc and Rz sized with the no-load case
     - startup_overshoot at loaded = 0; the loop bench's no-load point
     - Overshoot 0.04 % or less; no-load phase margin 44.3 to 66.4 deg, 0.7 deg under the 45 deg target at ff_hot in the 1.2 V range (design notes 3.2)
   * - 10
     - Bench definitions at the limits: one figure per range, dropout read behind the source resistance, VPUMP read late, a segment judged before it settled
     - breaks a bench
     - One signed figure; dropout at the VIN pin; VPUMP read at the stop edge; settling judged from the waveform
     - tests/test_measure.py: known answers, worst picked in both orders, garbled input
     - 49 tests pass
   * - 11
     - GATE pole of 1.6 MHz with gm2 of 350 uS, 1.6 times the UGF
     - risk to phase_margin at 25 to 50 mA
     - gm2 of 550 uS or more, second stage in moderate inversion
     - phase_margin at 50 mA, every corner
     - gm2 569 uS or more (block bench); phase margin at 50 mA 89.5 deg or more
   * - 12
     - A_VT is per device, so a 400 um2 pair alone gives 2.55 mV at 3 sigma
     - risk to the accuracy mismatch rows
     - Budget updated: mirror's referred gain 0.6 or less, divider units 3 um wide or more
     - accuracy_high_mismatch and accuracy_low_mismatch
     - Mean and 3 sigma -0.87 to +0.71 % over 24 samples at tt
   * - 13
     - The native pass device leaks when disabled at ff, 125 C: VOUT rests at 0.1 to 0.4 V
     - no row; datasheet
     - Stated in the datasheet; start-up measured from that state
     - startup bench prints VOUT before enable
     - VOUT before enable up to 0.28 V at no load and 0.07 V with full load (ff_hot)
   * - 14
     - The rows imply about 104 simulations, 25 to 35 minutes on 8 cores
     - risk to the 30-minute aim
     - Short benches, settled segments judged from the waveform, few saved nodes
     - Run time printed by .ci/run
     - signoff run 678 s, whole .ci/run 693 s on 8 cores

2. Later changes
================

Two changes made during the design alter what the architecture states. The
clock generator drives complementary phases instead of phases with 2 to 5 ns
of dead time, because the dead time let the cross-coupled pump return charge
from VPUMP to VIN (design notes, section 2.1). The input pair's wells sit on the
tail rather than on VPUMP, R_LS is 7 % above R_REP and Cc is 3.7 pF (design
notes, section 2.8).

Both changes were reviewed by a reviewer who had no part in them, from the
requirements, the plan and the netlists, with hand calculation and short
simulations. No fault that breaks a limit was shown. The table below lists
what was found.

.. list-table:: Review of the later changes
   :name: table-review-later
   :header-rows: 1
   :widths: 4 24 14 22 18 18

   * - #
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
     - Present result
   * - 15
     - VIN step of 0.33 V in 1 us at ss_cold, 1.2 V range, 50 mA: VOUT dips 1.05 % and settles with R_LS C_LS (1.8 us), against 0.30 % before the wells moved to the tail
     - risk, no limit
     - Accuracy segments after a VIN step lengthened to 9 us after the step; a smaller C_LS is the lever for later work
     - accuracy rows at every corner and under mismatch
     - Met, -0.25 to -0.09 % at the corners
   * - 16
     - Running-clock PSRR at ss_cold: 41.7 dB in the 1.5 V range, 44.5 dB in the 1.2 V range
     - risk to a target
     - None yet: 1.7 dB above the 40 dB target. ss_hot with the clock running has not been run
     - make psrr-transient at ss_cold, run in that review only
     - 41.7 dB
   * - 17
     - The well-to-substrate capacitance of the pair's wells on TAIL was not in the netlist
     - risk
     - A 0.3 pF n-well estimate on TAIL; its pole is near 75 MHz
     - phase_margin rows
     - 68.4 deg or more

Checked and found sound in that review, by simulation unless stated: the pump
with the real complementary phases (VPUMP 2.97 V at ss_hot and ss_cold with
65 uA, reverse charge 0.65 to 1.8 uA against 67 uA forward); EN gated off and
on in mid-phase (both phases below 27 mV while disabled, a 10 mV dip of VPUMP
on re-enable, no runt phase); start-up from VPUMP at VIN (5.36 us at ss_hot);
the wells on TAIL through enable, VPUMP ramp, a 1 ns load release, a VPUMP
step and disable (no junction near forward bias); the systematic offset from
the R_LS trim (0.46 to 1.33 mV in the block bench); and the phase margin at
0.1 mA with Cc of 3.7 pF (76 degrees or more at ss_hot, tt and ss_cold). The
n-well capacitance was estimated by hand (0.2 to 0.4 pF).
