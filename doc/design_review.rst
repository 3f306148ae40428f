==========================
dill-boost design review
==========================

1. Findings
===========

The architecture was reviewed before any design work, by reading and hand
calculation from the kit's model cards, with no simulation. Each finding below
gives the failing case that was shown, its severity, the fix made in the
architecture and the bench or test that covers it, with its present result.
Unless a result says otherwise, the results of findings 1 to 17 come from
the sign-off run of `make check` on commit 66bb064, on the schematic
netlists; those of findings 18 to 31 that name a row come from the sign-off
run with the error amplifier and divider extracted from their layout, which
``doc/datasheet.rst`` and the README give in full. Those of findings 32 to
43 come from the sign-off run of ``make check`` on the circuits and benches
of commit 60787ae, with the core extracted, unless they name another run.
Findings 32 to 43 came from running the drawn core beyond its rows, and
from reviewing the plan's changes that followed. A figure over corners gives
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
     - 46.8 dB (1.2 V range) and 44.8 dB (1.5 V range) at tt with the clock running, before the repair of finding 18 (design notes 3.1); the datasheet gives the model's curve with the clock running and held, and ``make psrr-curve`` records running-clock points at 10 and 100 kHz (design notes 3.11)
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
     - VOUT before enable up to 0.28 V at no load and 0.07 V with full load (ff_hot), stated in the datasheet's section 7 from the start-up runs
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

3. Review of the first circuit
==============================

The first whole circuit, with every transistor row met on the schematic, was
reviewed by reading its netlists and benches and by short runs of its own
benches and of probe decks at single corners; a second review then read the
plan for the repairs (findings 27 to 31). The table below keeps both under
their numbers, with what was changed. The results of findings 1 to 17 above
are those of the run they name; of those the repairs moved, the sign-off run
below gives psrr 46.8 dB and phase margin 75.5 deg at the worst corner, and
the model_psrr row, then pending, is met within -0.33 to +0.03 dB. Unless a
result says otherwise it
comes from the sign-off run of ``.ci/run`` named in the README's results
table, on the schematic netlists, and a figure over corners gives the worst
one.

.. list-table:: Review of the first circuit and of the repair plan
   :name: table-review-first
   :header-rows: 1
   :widths: 4 24 14 22 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 18
     - Supply rejection with the pump running at ss_hot, 1.5 V range, 25 mA, 10 kHz: 37.8 dB against 47.4 dB from the held clock, which left VPUMP following VIN by 0.15 instead of about 2
     - breaks the 40 dB limit in the running circuit while the row passed
     - The psrr bench steps VIN by 30 mV with the clock running, reads VPUMP/VIN from the step and drives VPUMP at that ratio in the held AC. The amplifier's replica diode node carries a cancelling capacitor, R_LS is 21 % above R_REP, Cc is 4.6 pF and Rz 20 kOhm (attempts in ``doc/attempts/psrr_*``)
     - psrr row at every corner and range; ``make psrr-transient`` beside it
     - 45.4 dB at ss_hot in the 1.5 V range, 45.4 to 54.9 dB over the corners and ranges with the running pump's VPUMP/VIN of 1.91 to 2.11 (extracted core); on the schematics 46.8 dB, and with the clock running 45.6 to 57.4 dB, within 1.5 dB of the held row at each corner and range (``make psrr-transient``, design notes 3.1). Under 24 mismatch samples at tt on the schematics the least is 44.6 dB (design notes 3.6), a risk at ss_hot that has not been run
   * - 19
     - Pump's isolation junctions forward-biased: the p-well (VIN) to deep n-well (then VPUMP) at 1.05 V while disabled at ss_cold, and the output PMOS drains 0.7 V into their well at start-up
     - latch-up risk
     - Deep n-well on VIN; p-well on a selector of the lower plate with a native pull-down while ENB is high; n-well on a selector of the higher plate and VPUMP; the kit's ps2dn diode in the netlist, pw2dn by its capacitance (design notes 2.7)
     - startup, powerup and stopped-clock benches print each junction's largest forward bias; rows junction_startup and junction_powerup
     - Open, in the pending list: 0.527 V at ff_hot on start-up and 0.497 V at ss_cold in the 1.5 V range on power-up (0.417 V on the schematics), a plate moving faster than its well for about a nanosecond on the pump's first cycles; 0.26 to 0.40 V at the other corners; p-well to deep n-well 0.03 V at most. Four recorded attempts (design notes 2.12)
   * - 20
     - Power-up with EN high overshoots by 18 to 23 %: the soft start ends before VPUMP can run the amplifier
     - breaks the start-up overshoot limit in the commonest power-up
     - Pump-ready detector (finding 31) holds the whole disable and restarts the soft start
     - powerup bench, rows powerup_settle and powerup_overshoot at every corner and range; ``make powerup-offset``
     - Settling 1.5 to 5.5 us after the ramp's end, overshoot 0.02 % or less at every corner and range (extracted core); on the schematics, with the amplifier's offset forced to plus and minus 5 mV (3.5 sigma), settling within 0.04 us of that and overshoot under 0.03 % (``make powerup-offset``, design notes 3.5)
   * - 21
     - The start-up rows judged against the waveform's own final level, so the divider_taps_swapped fault passed them
     - a bench that passes for the wrong reason
     - The startup bench fails when its final level is more than 2.5 % from nominal and prints that level
     - measurement tests; startup at tt in the 1.5 V range with the divider_taps_swapped patch applied to a copy (signoff sim, schematic)
     - With the patch the start-up ends at 1.1963 V and the bench exits with that error, so no start-up row passes
   * - 22
     - The clock generator drove complementary phases, not the non-overlapping ones that the specification names, and its bottom-plate drivers conducted through
     - specification's block not as named
     - Each bottom-plate driver's PMOS and NMOS get their own gates, made from one edge through a NAND and a NOR of an early and a late copy of the phase, so that no driver conducts through while the plates still cross together
     - clock_gen bench at every corner (``make blocks``)
     - Gate dead time 0.62 to 1.42 ns over the corners; driver through current 10.5 nA mean at ff_hot, where the gates' thresholds overlap by 0.1 ns, and 2 nA or less elsewhere; the plates cross within 0.65 ns of each other; own VIN current 81.5 to 103.5 uA (``make blocks``, design notes 1.1)
   * - 23
     - No-load input current 293.9 uA at 1.98 V, tt, 1.5 V range, 6 uA under the limit, before the new circuits
     - risk to the quiescent limit
     - Limit of 300 uA held at 1.98 V as well (finding 29)
     - quiescent row at 1.8 V; ``make quiescent-line`` at 1.65, 1.8 and 1.98 V
     - 273.9 uA at 1.80 V (row); 290.9 uA at 1.98 V and 260.4 uA at 1.65 V in the 1.5 V range (``make quiescent-line``, design notes 3.3)
   * - 24
     - No-load phase margin 44.3 deg at ff_hot, 1.2 V range
     - risk; no row
     - Cc and Rz tuned again with the PSRR repair (finding 27)
     - ``make loop-noload``
     - 48.4 deg or more at every corner and range, the least at ff_hot in the 1.2 V range (``make loop-noload``, design notes 3.2)
   * - 25
     - The held operating-point check covered VPUMP and the plates only
     - a check narrower than its method
     - Every nodeset node (14 of them, the detector's included) is compared between the held transient and the operating point, within 20 mV; the plates are pinned at their transient values by 1 GH holds so that Newton cannot land on the latch's midpoint
     - psrr and loop benches; measurement tests
     - Every psrr and loop run of the sign-off run passed the check
   * - 26
     - CI took about 176 CPU-minutes, 70 % of it in the accuracy and loop benches
     - risk to landing on 2 cores
     - ``.ci/run`` prints its CPU time; decks shortened (finding 30)
     - ``.ci/run`` output; CPU table in the design notes
     - 99.3 CPU-minutes and 2125 s of wall time for the whole ``.ci/run`` on a clean clone of 32dc02c, with the current limit and handover rows added; 139.4 CPU-minutes and 2974 s on a clean clone of 4b877fd, with the extracted core, three runs at a time; 132.2 for 704349f on the schematics. A run of the same decks an hour before, on a loaded machine, took 220.0 CPU-minutes, so the budget holds only in a quiet run (design notes 5)
   * - 27
     - A cancelling capacitor the size of C_LS on the mirror's diode node costs 11 to 15 deg at crossover
     - breaks the no-load target
     - The cancelling capacitor went on the replica's diode node (REPP to REPN), not the mirror's; Cc and Rz tuned again
     - phase_margin and startup rows; ``make loop-noload``
     - Phase margin 75.2 deg or more from 0.1 to 50 mA and start-up settling in 4.1 to 6.8 us (extracted core); no load 48.4 deg or more on the schematics (``make loop-noload``)
   * - 28
     - With EN high and the pump not yet running, the reservoir's and the amplifier's current flows through the output PMOS drain-to-well and p-well to deep n-well junctions
     - latch-up risk in the commonest power-up
     - Native VIN-to-VPUMP follower on ENB, on while the pump is not ready; the n-well on the higher of the plates and VPUMP
     - power-up and stopped-clock runs print every junction's forward bias
     - See finding 19; with the clock stopped the largest forward bias is 0.06 V at most after the stop, at every corner and range; the detector disables the amplifier 1.4 to 2.1 us after the stop (``make stopped-clock``, design notes 3.4)
   * - 29
     - Break-before-make saves no current at tt; the 270 uA target at 1.98 V had no source of savings
     - target unreachable as set
     - Clock generator budgeted at about 90 uA; the 1.98 V figure held to the 300 uA limit
     - quiescent row; ``make quiescent-line``
     - See findings 22 and 23
   * - 30
     - CI: power-up rows, the model bench and a running 10 kHz period in each psrr run would bring it to 203 to 248 CPU-minutes
     - risk that CI cannot land
     - VPUMP/VIN from a two-level DC step of VIN; accuracy as four transients from the preset state; held-clock transients of 40 and 60 periods; AC sweeps only over the band read; Newton tolerances of 10 uV and 100 pA in the settled-figure benches
     - ``.ci/run`` CPU time; the design notes' table
     - See finding 26
   * - 31
     - A detector referred to a threshold trips inside the window left below the pump's 2.97 V at ss_cold, and holding only the soft start leaves the loop fighting the pull-down
     - risk of no start at ss_cold
     - VREF-referred detector with hysteresis (release 2.71 to 2.74 V, trip 2.53 to 2.55 V over the corners at 0.01 V/us) that drives the whole disable (ENH, ENB); its nodes set by nodeset and checked in the held operating point
     - pump_ready bench (``make blocks``); powerup bench; ``make powerup-offset`` with the amplifier's offset forced to plus and minus 5 mV
     - Power-up rows met at every corner and range; the offset-forced runs settle within 0.04 us of the unforced ones; the held operating-point check passed in every psrr and loop run
   * - 32
     - Nothing limited the output current: VOUT shorted through 0.1 Ohm from 25 mA at tt drew 1.9 A from VIN for as long as the short lasted, 2.5 A at its peak
     - destroys the part or collapses a shared VIN
     - A sense finger of the pass device (N = 160, source on VOUT) read across 94 Ohm from VIN against 1 uA across 100 kOhm from IBIAS; above the limit an NMOS comparator on VPUMP sources current into the amplifier's V1 (design notes 1.5, 1.7)
     - short bench, rows short_current_low, short_current_high, short_oscillation, short_peak, short_vpump, short_settle and short_overshoot at every corner and range; planted fault limit_reference_quartered on short_typical; ``make short-startup``
     - Held at 185 mA (ss_cold) to 232 mA (ff_hot), 0.23 % peak to peak at most; 780 mA at most in the first microsecond (ss_cold, 1.5 V range); VPUMP 2.87 V at least; after release within 2 % in 1.64 us at most with 0.06 % overshoot. The fault held 72.5 mA and failed short_typical. Enabled into the short, READY rose once at every corner and the same current was held (design notes 3.13)
   * - 33
     - The soft start loaded the VREF pin: 146 kOhm from INP to a grounded REFSS drew 3.7 uA through the 10 kOhm source, so VREF read 0.56 V whenever the regulator was disabled or not ready, and the detector, which compares with the same pin, lost its hysteresis
     - breaks the handover; disturbs a shared reference
     - The soft start ramps REFSS from a 0.75 uA copy of IBIAS into 6.7 pF on a third input device, and the pin drives only gates; the amplifier's bias and tail run while EN is high, and V1 rests on the mirror's gate while the amplifier waits (design notes 2.20, 2.25)
     - vref_move row (startup bench, every corner and point); pump_ready bench with the amplifier attached
     - VREF at the pin 0.6000 V before enable and once settled; its largest move 0.83 mV (ff_hot, 1.2 V range, no load), after three recorded attempts (``doc/attempts/vref_*``). A kick of 16 to 33 mV for about 0.1 us remains at the EN edge, before READY can rise, which no row reads. The amplifier attached moves the detector's release and trip by 4 mV at most
   * - 34
     - READY chattered with VIN held at 1.35 and 1.40 V, EN high, tt, 10 mA (24 and 26 changes of state in 38 us, VOUT pulses to 0.9 V): the release's own VPUMP droop exceeded what finding 33 left of the hysteresis
     - output pulses on power-up and brown-out
     - A dummy VPUMP load, mirrored from IBIAS, that draws the amplifier's added current until READY (design notes 1.6); hysteresis kept whole (finding 33)
     - held_vin_ready row at ss_hot and ff_hot, 0 and 50 mA, 1.455 and 1.55 V
     - READY changes state 0 times at 1.455 V and once, the release, at 1.55 V; after the release VPUMP stays 0.16 V or more above the trip (design notes 3.12). With the dummy's mirror disconnected READY changed state 5 times at 1.455 V, ff_hot (commit bb57b27)
   * - 35
     - The psrr bench failed 4 of 24 mismatch samples at ss_hot in the 1.5 V range: the VIN-step transient stopped at 10 to 20 ps, the deck went on without its pump gain, and one sample stalled for over 13 minutes
     - the row holds where it ran; the bench fails one sample in six there
     - VPUMP and plate holds of 1 uH during the transients, 1 GH only for the held point and AC; the run ends with an error when a transient stops short or the pump gain is missing; the step's windows 1 us later (design notes 2.21, 2.26)
     - ``make mismatch``, psrr at ss_hot in the 1.5 V range over 24 samples; measurement tests for a missing pump gain
     - Every sample gives a figure: 44.9 dB at least, mean 46.1 dB, sigma 0.46 dB (design notes 3.6, ``signoff sim`` on commit 60787ae)
   * - 36
     - The divider's own row judged a DC ratio of equal units without mismatch, so a unit drawn 25 % high would pass
     - a weak row
     - The ratio is also a matching row over 24 samples (the divider's locked limits)
     - ratio_mismatch row in ``signoff/feedback_divider.toml``
     - -0.106 to +0.099 % over the 24 samples, against 2.5 %
   * - 37
     - Supply rejection above the loop is not measured: a 50 mV, 5 MHz square on VIN reached VOUT as 33 mV p-p at tt and 53 mV at ss_hot
     - a claim of the mission unmeasured
     - Recorded beside the PSRR curve and in the datasheet
     - not yet covered: the 5 MHz record and the running PSRR at 100 kHz are the next stage's
     - not run
   * - 38
     - Releasing 50 mA to 0 in 1 us raises VOUT by 101 to 172 mV for 2.4 to 3 us, since the follower cannot sink
     - a transient the datasheet does not show
     - Recorded at every corner and in the datasheet; adaptive bias to speed the gate's fall
     - not yet covered: the release record is the next stage's, with the adaptive bias
     - not run
   * - 39
     - The handover at load: after release VPUMP carries the amplifier, and at 100 mA the adaptive increment as well, 0.40 to 0.45 V of droop against 0.19 V of hysteresis
     - breaks power-up and brown-out at load
     - The dummy load of finding 34; the adaptive increment is not built, so the range is 0 to 50 mA
     - held_vin_ready row at 50 mA
     - See finding 34; the 100 mA points are the next stage's
   * - 40
     - A limit that clamps GATE saturates the amplifier: the second stage sources 0.5 to 1.5 mA from VPUMP into the clamp, VPUMP reaches the trip in about 50 ns and the limit becomes a hiccup
     - breaks the current limit and start-up into a short
     - The limit sources current into V1, so GATE falls through the Miller integrator and the second stage draws no more than its 45 uA sink; a 0.8 pF coupling from SNS onto the comparator's tail lifts V1 within nanoseconds of a short (design notes 1.7, 2.22)
     - short_vpump and short_oscillation rows; ``make short-startup``
     - VPUMP 2.87 V at least in the short, 0.32 V above the highest trip, READY never falls; the held current moves 0.23 % peak to peak at most
   * - 41
     - A sense device whose source sits on a mirror's diode stands about 0.8 V above VOUT in a short, so the limit reads about 1 A when it trips
     - breaks the limit window
     - Sense source on VOUT, current read on the drain side across R_S
     - sense block bench (``make blocks``) at VOUT of 0, 0.75 and 1.5 V and VDS of 0.1 and 1.6 V
     - Ratio 161.6 to 162.2 at VDS 1.6 V and 200 mA over every VOUT and corner; 197 to 211 at VDS 0.1 V and 50 mA, where the drop across R_S takes a quarter of the sense device's VDS (design notes 1.7)
   * - 42
     - The new benches as first sketched add about 58 CPU-minutes, past the budget
     - risk to landing
     - Short and held-VIN benches of about 17 us, two VIN levels at two corners, the limit's fault on a one-run row
     - ``.ci/run``'s CPU line; the design notes' CPU table
     - The short, held-VIN and quiescent rows and the limit's fault took about 15 CPU-minutes of the 87.1 that ``make check`` took on commit 60787ae; the clean-clone ``.ci/run`` of commit 32dc02c printed 99.3 CPU-minutes and 2125 s (design notes 5)
   * - 43
     - Sense loop, limit comparator and adaptive bias always on from VPUMP, 3 to 6 uA there, against 9 uA left at 1.98 V
     - breaks the quiescent limit at 1.98 V
     - 4 uA or less from VPUMP at no load, from the IBIAS branch; a project row at 1.98 V
     - quiescent and quiescent_high_vin rows at tt; current_limit block bench
     - The limit draws 0.95 to 1.03 uA from VPUMP and 1.0 uA from VIN at no load; 279 uA at 1.80 V and 296 uA at 1.98 V in the 1.5 V range, against 300 uA
