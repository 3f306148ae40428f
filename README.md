# dill-boost

dill-boost is a capacitor-free low-dropout regulator IP for SKY130. It gives
1.2 V or 1.5 V (pin SEL) at 0 to 50 mA from a 1.65 to 1.98 V input, from -40
to 125 C, with 200 pF on chip at the load. The pass device is a native 5 V
NMOS source follower. Its gate is driven above the input rail by a two-stage
Miller error amplifier that runs from an on-chip charge-pump doubler (VPUMP,
about twice VIN), so the regulator holds 50 mA within 150 mV of its input
without a PMOS pass device or an external capacitor. One more finger of the
pass device senses the load, and a current limit referred to the bias
current holds a short of the output. The 0.6 V reference, a 2 uA bias
current and a 20 MHz clock come from outside the IP.

## 1. Block diagram

The top level, `circuits/dill_boost.spice`, wires seven blocks, one a file in
`circuits/`.

```
 CLK ──► clock_gen ──PH1,PH2──► charge_pump ──VPUMP──┬──────────────┬──────────┐
 EN  ──►  non-overlapping       cross-coupled        │              │          │
 SEL ──►  drivers, shifters ◄──READY── pump_ready ◄───┘              │          │
            │  ENB (pump's VIN-to-VPUMP switch, wells)               │          │
            │  ENH, ENB ──────────────────────────────────────► error_amp ◄── VREF, IBIAS
            │ SELH, SELHB                                      V1 ▲  │ GATE
            │                                   current_limit ────┘  │
            │                                         ▲ SNS          ▼
            │                      VIN ───────────────┴──────► pass_device ──► VOUT ──► load, 200 pF
            ▼                                                                  │
      feedback_divider ◄──────────────────────────── SENSE (tied to VOUT at the load)
            │ FB ────────────────────────────────────────► error_amp (INN)
```

| Block | Devices | Function |
|---|---|---|
| clock_gen | g5v0d10v5 | buffers CLK, EN and SEL on VIN; drives the flying capacitors with phases PH1 and PH2 from bottom-plate drivers whose PMOS and NMOS have non-overlapping gates (0.6 to 1.6 ns of dead time over the corners); gates the amplifier's enable with READY (ENB, ENH); shifts EN and SEL to the VPUMP domain |
| charge_pump | g5v0d10v5, nfet_05v0_nvt, cap_mim_m3_1 | cross-coupled doubler, flying capacitors 2 x 6.8 pF, reservoir 115 pF; precharge pair in a p-well on a lower-plate selector over a deep n-well on VIN; output pair's n-well on a selector of the higher plate and VPUMP; native VIN-to-VPUMP follower on while the amplifier is disabled |
| pump_ready | res_high_po, g5v0d10v5, cap_mim_m3_1 | VPUMP divider compared with VREF, with hysteresis: READY rises at 2.71 to 2.74 V and falls at 2.52 to 2.55 V; READY low holds the amplifier disabled and restarts its soft start; until READY a dummy load mirrored from IBIAS draws what the amplifier adds at release |
| error_amp | g5v0d10v5, cap_mim_m3_1, res_high_po | PMOS pair and NMOS mirror, replica-biased resistive level shift that follows VPUMP whole, PMOS common source, Miller Cc and Rz; soft start from a current ramp on a third input device; bias and tail on while EN is high; output pulled low when disabled |
| pass_device | nfet_05v0_nvt | native NMOS, W = 16,000 um in 160 fingers, L = 0.9 um; one more finger senses the load at 1/160, source on VOUT |
| current_limit | res_high_po, g5v0d10v5, cap_mim_m3_1 | sense drop across 94 Ohm from VIN compared with 1 uA across 100 kOhm by an NMOS pair on VPUMP; above the limit it sources current into the amplifier's V1, which holds 185 to 232 mA in a short |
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

The table below gives the specification's rows, the project's own rows for
power-up and the pump's well junctions, and the rows of the two drawn blocks
alone, as measured by the sign-off run of `make check` on the circuits and
layout of this commit. `python3 -m measure.datasheet` writes it from that
run, with `doc/datasheet.rst`, and `.ci/run` makes both again after its own
sign-off run and fails if any figure moved by more than its last printed
digit. Each figure is the worst over the corners that its row names: tt
(1.80 V, 27 C), ss_cold (1.65 V, -40 C), ss_hot (1.65 V, 125 C) and ff_hot
(1.98 V, 125 C). Source is the netlist simulated: the error amplifier and
the feedback divider are extracted from their layout, the other blocks are
schematics with junction areas and estimated wire loads, and model rows come
from the Python model built from block simulations at the same corner. PSRR
and phase margin are linearized estimates with the clock held, at the worse
of the two pump phases; the PSRR run drives VPUMP at the running pump's
VPUMP/VIN, measured in the same deck by a 30 mV step of VIN with the clock
running.

<!-- results: generated by python3 -m measure.datasheet -->

| Row | Limit | Measured | Where | Source | Status |
|---|---|---|---|---|---|
| Output error at 25 mA in both ranges, whole circuit, typical corner | within ±2.5 % | -0.358 % | tt | extracted core | met |
| Output error at 25 mA in both ranges, whole circuit | within ±2.5 % | -0.513 to -0.295 % | ff_hot | extracted core | met |
| Highest output error over both ranges, 0 to 50 mA, whole input range | 2.5 % or less | -0.284 % | ss_cold | extracted core | met |
| Lowest output error over both ranges, 0 to 50 mA, whole input range | -2.5 % or more | -0.591 % | ss_hot | extracted core | met |
| Highest output error under mismatch, mean plus three sigma | 2.5 % or less | -0.794 to 0.149 % | tt, 3sigma of 24 samples | extracted core | met |
| Lowest output error under mismatch, mean minus three sigma | -2.5 % or more | -0.955 to 0.110 % | tt, 3sigma of 24 samples | extracted core | met |
| Input minus output at 50 mA, 1.5 V range, where the output has fallen 1% below its value at 1.80 V in | 150 mV or less | 56.0 mV | ss_hot | extracted core | met |
| PSRR at 10 kHz and 25 mA, linearized with the clock held, worse pump phase | 40 dB or more | 46.1 dB | ss_hot, 1.5 V range | extracted core | met |
| Loop phase margin with a 200 pF load, linearized with the clock held, worse pump phase | 45 deg or more | 73.6 deg | ff_hot, 1.2 V range, 0.1 mA | extracted core | met |
| Time from enable until the output stays within 2% of its final value | 10 us or less | 8.49 us | ss_cold, 1.5 V range, full load | extracted core | met |
| Output overshoot above its final value after enable | 5 % or less | 0.0728 % | ff_hot, 1.5 V range, no load | extracted core | met |
| Input current at no load, pump and clock buffers included, averaged over settled clock cycles | 300 uA or less | 279 uA | tt, 1.5 V range | extracted core | met |
| Model PSRR at 10 kHz less the transistors' held-clock figure | within ±3 dB | -0.355 to -0.0330 dB | ff_hot, 1.2 V range | model, extracted core | met |
| Undershoot for a 10 to 50 mA load step with 1 us edges, 1.5 V range (stretch) | 150 mV or less | 27.8 mV | ss_hot | extracted core | met |
| Integrated output noise, 10 Hz to 100 kHz, model from .noise with the clock held (stretch) | 150 uV or less | 43.5 uV | ff_hot, 1.5 V range | model, extracted core | met |
| Time from the end of a 10 us VIN ramp, EN high, until the output stays within 2% of its final value | 10 us or less | 8.39 us | ss_cold, 1.5 V range, no load | extracted core | met |
| Output overshoot above its final value on a 10 us VIN ramp with EN high | 5 % or less | 0.0167 % | ss_hot, 1.2 V range, no load | extracted core | met |
| Largest forward bias of any well junction of the pump, and of the amplifier's output drain, on the VIN ramp | 0.4 V or less | 0.480 V | ss_cold, 1.5 V range, no load | extracted core | open |
| Largest forward bias of any well junction of the pump, and of the amplifier's output drain, from disabled through enable | 0.4 V or less | 0.527 V | ff_hot, 1.2 V range, no load | extracted core | open |
| Input current at no load and 1.98 V in, pump and clock buffers included, averaged over settled clock cycles | 300 uA or less | 296 uA | tt, 1.5 V range, 1.98 V in | extracted core | met |
| Largest move of VREF at the pin, behind 10 kOhm, between before enable, the microsecond after READY rises, and settled | 1 mV or less | 0.830 mV | ff_hot, 1.2 V range, no load | extracted core | met |
| Changes of state of READY with VIN held 10 us inside the detector's window, EN high, 1.2 V range | 1 or less | 1.00 | ss_hot, 0 mA, 1.55 V in | extracted core | met |
| Lowest input current held in a 0.1 Ohm short of the output, clock-period means | 130 mA or more | 185 mA | ss_cold, 1.2 V range | extracted core | met |
| Highest input current held in a 0.1 Ohm short of the output, clock-period means | 300 mA or less | 232 mA | ff_hot, 1.5 V range | extracted core | met |
| Peak-to-peak of the held input current in the short, as a share of its mean | 10 % or less | 0.230 % | ss_hot, 1.2 V range | extracted core | met |
| Highest input current in the first microsecond of the short | 1000 mA or less | 780 mA | ss_cold, 1.5 V range | extracted core | met |
| Lowest VPUMP during the short, against the highest trip of the pump-ready detector | 2.55 V or more | 2.87 V | ss_cold, 1.5 V range | extracted core | met |
| Time from the release of the short until the output stays within 2% of its final value | 10 us or less | 1.64 us | ss_cold, 1.5 V range | extracted core | met |
| Output overshoot above its final value after the release of the short | 5 % or less | 0.0582 % | ff_hot, 1.2 V range | extracted core | met |
| Lowest input current held in a 0.1 Ohm short, 1.5 V range, typical corner | 130 mA or more | 206 mA | tt, 1.5 V range | extracted core | met |
| Phase margin of the loop that the amplifier closes through the pass device into 200 pF, worst of the bench's loads, extracted amplifier | 45 deg or more | 74.3 deg | ff_hot | extracted | met |
| Tap ratio error against 0.5 and 0.4, worse tap, extracted divider | within ±2.5 % | -0.0004 to 0.0000 % | ss_hot | extracted | met |
| Tap ratio error against 0.5 and 0.4, worse tap, extracted divider, every one of 24 mismatch samples | within ±2.5 % | -0.106 to +0.0989 % | tt, sample 12 | extracted | met |

Drawn area, reported and not judged: error_amp 38667 um2, feedback_divider 7568 um2.

<!-- end of results -->

The same run caught the planted faults (`tests/faults`): the clock enable
inverted, and the divider's range taps swapped in its schematic and layout
alike, fail the typical check; a pass device of a quarter of its width fails
the dropout row; the current limit's reference resistor drawn at a quarter
of its length holds a short at 72.5 mA and fails the typical short row; and
a drain wire of the amplifier's common-centroid pair crossed to the wrong
net fails LVS in `signoff/error_amp.toml`. The two junction rows are open,
with four recorded attempts (`doc/attempts/junction_*`): on the pump's
first enabled cycles at 125 C, and on the first plate edges of a VIN ramp
at ss_cold, a plate moves faster than its well for about a nanosecond
(design notes, section 2.12). The clean-clone run of `.ci/run` on commit
32dc02c took 99.3 CPU-minutes and 2125 s of wall time on eight cores, three
sign-off runs at a time (94.4 and 2043 s on 296e008, the same circuits); the CPU time of the same decks has moved by half
between runs on this machine (design notes, section 5).

A short of the output is held at 185 to 232 mA over the corners, with no
hiccup, and the output recovers within 1.7 us of its release (design notes,
section 3.13). The VREF pin carries no DC current in any state: the soft
start ramps on the amplifier's side, and VREF's levels before enable, over
the microsecond after release and once settled differ by 0.83 mV at most; a
kick of up to 33 mV for about 0.1 us remains at the EN edge, before READY
can rise. Until READY, a dummy load mirrored from IBIAS
draws what the amplifier will add at release, so READY changes state once
at most with VIN held inside the detector's window (sections 2.20, 2.25 and
3.12). The slower soft start costs start-up time: 8.5 us at ss_cold against
the 10 us limit.

The error amplifier and the feedback divider are drawn in Magic from the
kit's generators (design notes, section 4), with a common-centroid input
pair, interdigitated mirror, replica and level-shift devices and resistor
strings, and dummies. Their area, 0.046 mm2 together, is about five times
the plan's estimate, because the amplifier's long resistor strips are
unfolded and its MIM capacitors sit beside the transistors.

With the clock running, `make psrr-transient` gave 45.6 to 57.4 dB at 10 kHz
and 25 mA on the schematics of an earlier commit, within 1.5 dB of the
held-clock row (design notes, section 3.1); `make psrr-curve` sets the
held-clock curve from 10 Hz to 10 MHz on the extracted core beside the model
and running-clock points (section 3.11). The output ripple at 50 mA is under
1 mV peak to peak, most of it at 40 MHz (section 3.9). These records were
not run again on this commit. The quiescent figures exclude the 2 uA bias
current and the reference, which come from outside the IP. While disabled
the native pass device still conducts at 125 C, and start-up is measured
from where VOUT rests (`doc/datasheet.rst`, section 7).

## 4. Use

Two commands cover the design. The first draws the layout and runs the whole
regulator at the typical corner without mismatch samples, and prints its
table (189 s of wall time and 17 CPU-minutes on eight cores, on a fresh
clone of commit b467c4b with an empty HOME and PDK_ROOT unset, the Python
environment included); the second passes the tests and the sign-off, and is
what continuous integration runs.

```
make typical
make check
```

`make check` runs the measurement tests (pytest), draws the error amplifier
and the divider (`make layout`: Magic in batch, then the amplifier's merged
extracted netlist), runs `signoff run` on `signoff/dill_boost.toml`,
`signoff/error_amp.toml` and `signoff/feedback_divider.toml`, prints
`signoff/pending` and the run time, and checks the datasheet against the run
(`make datasheet-check`). The sign-off tool `signoff` must be installed; it
is the project's sign-off and its last line is its verdict. Only SIGNOFF PASS
is signed off. Items not met stand in `signoff/pending`, a row each with its
figure and reason, and the run then ends SIGNOFF OPEN. After a change that
moves a figure, `make datasheet` writes the datasheet, its plots and the
results table above again from the last sign-off run.

Other targets record what CI does not run, each into `build/` with the run's
figures printed: `make blocks` (block benches at the four corners), `make
crossings` (each block's bench at the four crossings of the specification's
ranges that the corners leave out), `make psrr-transient` (supply rejection
with the clock running, every corner and range), `make psrr-curve` (PSRR from
10 Hz to 10 MHz at every corner and range, beside the model and running-clock
points, into `doc/psrr_curve.png`), `make ripple` (output ripple at 50 mA),
`make loop-noload` (phase margin with only the divider as load), `make
quiescent-line` (no-load input current at 1.65, 1.8 and 1.98 V), `make
stopped-clock` (the clock held while enabled), `make powerup-offset`
(power-up with the amplifier's offset forced to plus and minus 5 mV), `make
short-startup` (enable with the output shorted), `make
mismatch` (phase margin at 0.1 mA and PSRR over 24 mismatch samples at tt,
and PSRR at ss_hot in the 1.5 V range), `make loadsteps` (the load step at
every corner and range), `make model-plots` (the model's PSRR and DC error
plots in `doc/`) and `make layout-plots` (the layout pictures in `doc/`).
The design notes give their results and the commit they ran on.

The tools are ngspice, Magic and the SKY130 kit under `PDK_ROOT` (default
`/opt/pdk`, which the Makefile exports for Magic), Python 3 with numpy,
scipy, matplotlib and pytest, KLayout's Python module (for `make
layout-plots`, from the system's python3) and GNU make. Every make target
first makes `build/venv` with the Python packages that the project imports
(numpy, scipy, matplotlib, pytest) and runs its Python, the benches'
post-processing included, from there. `.ci/run` installs the system
packages (make, patch, python3 with its venv module), runs `make check` and
prints its CPU and wall time.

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
| `doc/datasheet.rst`, `doc/datasheet_*.png` | the datasheet, generated with its plots by `python3 -m measure.datasheet` from the sign-off run |
| `doc/model_psrr.png`, `doc/model_dc_error.png` | the model's PSRR against frequency and DC error against load, made by `make model-plots` |
| `doc/psrr_curve.png` | held-clock PSRR from 10 Hz to 10 MHz at every corner, with the model and running-clock points, made by `make psrr-curve` |
| `doc/error_amp_layout.png`, `doc/feedback_divider_layout.png` | the drawn blocks, made by `make layout-plots` |
| `signoff/*.limits.toml` | the specification's limits and corners for the regulator and the two drawn blocks, locked copies |
| `signoff/pending` | every row, block and fault not met or not built yet |
