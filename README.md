# dill-boost

dill-boost is a capacitor-free low-dropout regulator IP for SKY130. It gives
1.2 V or 1.5 V (pin SEL) at 0 to 50 mA from a 1.65 to 1.98 V input, from -40
to 125 C, with 200 pF on chip at the load. The pass device is a native 5 V
NMOS source follower. Its gate is driven above the input rail by a two-stage
Miller error amplifier that runs from an on-chip charge-pump doubler (VPUMP,
about twice VIN), so the regulator holds 50 mA within 150 mV of its input
without a PMOS pass device or an external capacitor. The 0.6 V reference, a
2 uA bias current and a 20 MHz clock come from outside the IP.

## 1. Block diagram

The top level, `circuits/dill_boost.spice`, wires six blocks, one a file in
`circuits/`.

```
 CLK ──► clock_gen ──PH1,PH2──► charge_pump ──VPUMP──┬──────────────┬──────────┐
 EN  ──►  non-overlapping       cross-coupled        │              │          │
 SEL ──►  drivers, shifters ◄──READY── pump_ready ◄───┘              │          │
            │  ENB (pump's VIN-to-VPUMP switch, wells)               │          │
            │  ENH, ENB ──────────────────────────────────────► error_amp ◄── VREF, IBIAS
            │ SELH, SELHB                                            │ GATE
            │                      VIN ──────────────────────► pass_device ──► VOUT ──► load, 200 pF
            ▼                                                                  │
      feedback_divider ◄──────────────────────────── SENSE (tied to VOUT at the load)
            │ FB ────────────────────────────────────────► error_amp (INN)
```

| Block | Devices | Function |
|---|---|---|
| clock_gen | g5v0d10v5 | buffers CLK, EN and SEL on VIN; drives the flying capacitors with phases PH1 and PH2 from bottom-plate drivers whose PMOS and NMOS have non-overlapping gates (0.6 to 1.6 ns of dead time over the corners); gates the amplifier's enable with READY (ENB, ENH); shifts EN and SEL to the VPUMP domain |
| charge_pump | g5v0d10v5, nfet_05v0_nvt, cap_mim_m3_1 | cross-coupled doubler, flying capacitors 2 x 6.8 pF, reservoir 115 pF; precharge pair in a p-well on a lower-plate selector over a deep n-well on VIN; output pair's n-well on a selector of the higher plate and VPUMP; native VIN-to-VPUMP follower on while the amplifier is disabled |
| pump_ready | res_high_po, g5v0d10v5, cap_mim_m3_1 | VPUMP divider compared with VREF, with hysteresis: READY rises at 2.71 to 2.74 V and falls at 2.53 to 2.55 V; READY low holds the amplifier disabled and restarts its soft start |
| error_amp | g5v0d10v5, cap_mim_m3_1, res_high_po | PMOS pair and NMOS mirror, replica-biased resistive level shift that follows VPUMP whole, PMOS common source, Miller Cc and Rz; soft start on VREF; output pulled low when disabled |
| pass_device | nfet_05v0_nvt | native NMOS, W = 16,000 um in 160 fingers, L = 0.9 um |
| feedback_divider | res_high_po, g5v0d10v5 | 37.5 kOhm string, taps at 0.5 and 0.4 of SENSE picked by switches driven from the VPUMP domain |

## 2. Pins

The IP's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | input, 1.65 to 1.98 V |
| VOUT | output | regulated output |
| SENSE | input | feedback sense, tied to VOUT at the load |
| GND | supply | ground |
| EN | input | enable, high active, logic levels of 1.62 V or more |
| SEL | input | range: low 1.2 V, high 1.5 V |
| CLK | input | 20 MHz pump clock |
| VREF | input | 0.6 V reference |
| IBIAS | input | 2 uA bias current into the pin |
| VPUMP | test | pumped rail, brought out for test and the held-clock benches; open in use |

## 3. Results

The table below gives the specification's rows, and the project's own rows
for power-up and the pump's well junctions, as measured by the sign-off run of
`.ci/run` on a clean clone of commit 704349f (`make check`), from ngspice on
the schematic netlists (junction areas and estimated wire loads, no extracted
layout). Each figure is the worst over the corners that its row names: tt
(1.80 V, 27 C), ss_cold (1.65 V, -40 C), ss_hot (1.65 V, 125 C) and ff_hot
(1.98 V, 125 C). PSRR and phase margin are linearized estimates with the
clock held, at the worse of the two pump phases; the PSRR run drives VPUMP at
the running pump's VPUMP/VIN, measured in the same deck by a 30 mV step of
VIN with the clock running. The model rows come from the model bench, which
simulates the blocks at the same corner and runs the psrr bench's deck itself.

| Row | Limit | Measured | Where | Status |
|---|---|---|---|---|
| Output error at 25 mA, both ranges, typical corner | within 2.5 % | -0.32 % | tt | met |
| Output error at 25 mA, both ranges | within 2.5 % | -0.45 % | ff_hot | met |
| Output error, 0 to 50 mA, 1.65 to 1.98 V, both ranges | within 2.5 % | -0.50 to -0.26 % | ss_hot, ss_cold | met |
| The same under mismatch, 24 samples, mean and 3 sigma | within 2.5 % | -1.15 to +0.29 % | tt | met |
| Dropout at 50 mA, 1.5 V range | 150 mV or less | 56 mV | ss_hot | met |
| PSRR at 10 kHz, 25 mA, with the running pump's VPUMP/VIN | 40 dB or more | 46.8 dB | ss_hot, 1.5 V range | met |
| Phase margin, 0.1 to 50 mA, 200 pF | 45 deg or more | 75.5 deg | ff_hot, 1.2 V range, 0.1 mA | met |
| Settling to 2 % after enable | 10 us or less | 6.5 us | ss_hot, 1.5 V range, full load | met |
| Overshoot after enable | under 5 % | 0.13 % | ff_hot, 1.2 V range, full load | met |
| Quiescent input current at no load, 1.80 V | 300 uA or less | 274 uA | tt, 1.5 V range | met |
| Model PSRR less the transistors' | within 3 dB | -0.33 to +0.03 dB | ff_hot, ss_hot | met |
| Load step undershoot, 10 to 50 mA in 1 us (stretch) | 150 mV or less | 27 mV | ss_hot | met |
| Output noise, 10 Hz to 100 kHz, model (stretch) | 150 uVrms or less | 62 uVrms | ss_hot, 1.5 V range | met |
| Power-up with EN high, settling after the 10 us VIN ramp (project) | 10 us or less | 5.4 us | ss_cold, 1.5 V range | met |
| Power-up with EN high, overshoot (project) | under 5 % | 0.02 % | ff_hot, 1.5 V range | met |
| Largest well-junction forward bias, start-up (project) | 0.4 V or less | 0.527 V | ff_hot, either range | open |
| Largest well-junction forward bias, power-up (project) | 0.4 V or less | 0.417 V | ss_cold, 1.2 V range | open |

The same run caught the three planted faults (`tests/faults`): the clock
enable inverted and the divider taps swapped fail the typical check, and a
pass device of a quarter of its width fails the dropout row (276 mV at ss_hot
in a `signoff sim` run of the patched copy). The
two junction rows are open, with four recorded attempts
(`doc/attempts/junction_*`): on the pump's first enabled cycles at 125 C, and
on the first plate edges of a VIN ramp at ss_cold, a plate moves faster than
its well selector for about a nanosecond (design notes, section 2.12). The
run's CPU time was 132.2 CPU-minutes (2144 s of wall time on eight cores,
four runs at a time).

With the clock running, `make psrr-transient` gives 45.6 to 57.4 dB at
10 kHz and 25 mA over the corners and ranges, against 46.8 to 58.1 dB from
the held-clock row (design notes, section 3.1). The quiescent figure excludes
the 2 uA bias current and the reference, which come from outside the IP; at
1.98 V in it is 290.9 uA in the 1.5 V range (design notes, section 3.3).
While disabled the native pass device still conducts at 125 C: VOUT rests at up to 0.28 V with no load and 0.06 V with a full
resistive load (ff_hot), and start-up is measured from there. The drawn
layout of the error amplifier and divider and the datasheet are not done yet;
they stand in `signoff/pending`.

## 4. Use

Two commands cover the design. The first runs the whole regulator at the
typical corner and prints every bench figure, the second passes the tests and
the sign-off, and is what continuous integration runs.

```
make typical
make check
```

`make check` runs the measurement tests (pytest) and then `signoff run
signoff/dill_boost.toml`, prints `signoff/pending` and the run time. The
sign-off tool `signoff` must be installed; it is the project's sign-off and its
last line is its verdict. Only SIGNOFF PASS is signed off. Items not met or not
built yet stand in `signoff/pending`, a row each with its reason, and the run
then ends SIGNOFF OPEN.

Other targets record what CI does not run, each into `build/` with the run's
figures printed: `make blocks` (block benches at the four corners), `make
crossings` (each block's bench at the four crossings of the specification's
ranges that the corners leave out), `make psrr-transient` (supply rejection
with the clock running, every corner and range), `make loop-noload` (phase
margin with only the divider as load), `make quiescent-line` (no-load input
current at 1.65, 1.8 and 1.98 V), `make stopped-clock` (the clock held while
enabled), `make powerup-offset` (power-up with the amplifier's offset forced
to plus and minus 5 mV), `make mismatch` (phase margin at 0.1 mA and PSRR
over 24 mismatch samples), `make loadsteps` (the load step at every corner)
and `make model-plots` (the model's PSRR and DC error plots in `doc/`). The
design notes give their results and the commit they ran on.

The tools are ngspice, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy,
scipy, matplotlib (for `make model-plots`), pytest and GNU make. `.ci/run`
installs make, patch and the Python packages it uses (numpy, scipy, pytest)
in a virtual environment under `build/`, and prints its CPU and wall time.

## 5. The model

`model/regulator.py` is the regulator's model in its equations: the DC output
error against load, line and range from the amplifier's gain and offset, the
divider's ratio and the pass device's table; PSRR against frequency as the
pass device's drain path and the pumped-rail path (VPUMP/VIN from the pump
with its refresh bandwidth) divided by one plus the loop gain; and output
noise from 10 Hz to 100 kHz from the amplifier's and the divider's .noise,
with the reference ideal and the fully-on tap switch's 4 k T R_on added.
`model/bench.py` (the model bench) takes every parameter from block
simulations at the corner being signed off (`benches/model/`), runs the psrr
bench's deck itself and prints `model.psrr_error_db` and `model.noise_uvrms`.
`tests/test_model.py` checks it against a single-pole loop worked by hand and
against missing or garbled parameter files.

## 6. Documents

| Document | Contents |
|---|---|
| `doc/design_notes.rst` | blocks as built, block bench figures, each design failure met with its cause and fix, longer records |
| `doc/design_review.rst` | the findings of the design review, with the bench or test that covers each and its result |
| `doc/attempts/` | each attempt at a missed limit: what changed, the run and the figure |
| `doc/model_psrr.png`, `doc/model_dc_error.png` | the model's PSRR against frequency and DC error against load, made by `make model-plots` |
| `signoff/dill_boost.limits.toml` | the specification's limits and corners, a locked copy |
| `signoff/pending` | every row, block and fault not met or not built yet |
