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

The top level, `circuits/dill_boost.spice`, wires five blocks, one a file in
`circuits/`.

```
 CLK ──► clock_gen ──PH1,PH2──► charge_pump ──VPUMP──┬─────────────┐
 EN  ──►  complementary          cross-coupled       │             │
 SEL ──►  phases, shifters ──ENH,ENB────────────► error_amp ◄── VREF, IBIAS
            │                                         │ GATE
            │ SELH, SELHB                             ▼
            │                      VIN ──────────► pass_device ──► VOUT ──► load, 200 pF
            ▼                                                        │
      feedback_divider ◄──────────────── SENSE (tied to VOUT at the load)
            │ FB ──────────────────────────► error_amp (INN)
```

| Block | Devices | Function |
|---|---|---|
| clock_gen | g5v0d10v5 | buffers CLK, EN and SEL on VIN; drives the flying capacitors with complementary phases PH1 and PH2 (edges of 4.1 ns or less over the corners); shifts EN and SEL to the VPUMP domain |
| charge_pump | g5v0d10v5, cap_mim_m3_1 | cross-coupled doubler, flying capacitors 2 x 6.8 pF, reservoir 115 pF; precharge pair in an isolated p-well with its body on VIN |
| error_amp | g5v0d10v5, cap_mim_m3_1, res_high_po | PMOS pair and NMOS mirror, replica-biased resistive level shift, PMOS common source, Miller Cc and Rz; soft start on VREF; output pulled low when disabled |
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

The table below gives the specification's rows as measured by the sign-off
run of `make check` on commit 66bb064, from ngspice on the schematic netlists
(junction areas and estimated wire loads, no extracted layout). Each figure is
the worst over the corners that its row names: tt (1.80 V, 27 C), ss_cold
(1.65 V, -40 C), ss_hot (1.65 V, 125 C) and ff_hot (1.98 V, 125 C). PSRR and
phase margin are linearized estimates with the clock held, at the worse of
the two pump phases.

| Row | Limit | Measured | Where | Status |
|---|---|---|---|---|
| Output error at 25 mA, both ranges, typical corner | within 2.5 % | -0.12 % | tt | met |
| Output error at 25 mA, both ranges | within 2.5 % | -0.23 % | ss_hot | met |
| Output error, 0 to 50 mA, 1.65 to 1.98 V, both ranges | within 2.5 % | -0.25 to -0.09 % | ss_hot, ff_hot | met |
| The same under mismatch, 24 samples, mean and 3 sigma | within 2.5 % | -0.87 to +0.71 % | tt | met |
| Dropout at 50 mA, 1.5 V range | 150 mV or less | 57 mV | ss_hot | met |
| PSRR at 10 kHz, 25 mA | 40 dB or more | 47.4 dB | ss_hot, 1.5 V range | met |
| Phase margin, 0.1 to 50 mA, 200 pF | 45 deg or more | 68.4 deg | ff_hot, 1.2 V range, 0.1 mA | met |
| Settling to 2 % after enable | 10 us or less | 5.4 us | ss_hot, 1.5 V range, full load | met |
| Overshoot after enable | under 5 % | 0.04 % | tt | met |
| Quiescent input current at no load | 300 uA or less | 277 uA | tt, 1.5 V range | met |
| Model PSRR against the transistors | within 3 dB | not measured | | pending: the model is not built |
| Load step undershoot, 10 to 50 mA in 1 us (stretch) | 150 mV or less | 26 mV | ss_hot | met |
| Output noise, 10 Hz to 100 kHz (stretch) | 150 uVrms or less | not measured | | pending: the model is not built |

The same run caught both planted faults (`tests/faults`). With the clock
running, `make psrr-transient` gives 46.8 dB (1.2 V range) and 44.8 dB
(1.5 V range) at 10 kHz, 25 mA and tt, beside 69.5 and 66.7 dB from the held
clock; the design notes (section 3.1) give the run. The quiescent figure
excludes the 2 uA bias current and the reference, which come from outside the
IP. While disabled the native pass device still conducts at 125 C: VOUT rests
at up to 0.28 V with no load and 0.07 V with a full resistive load (ff_hot),
and start-up is measured from there. The drawn layout of the error amplifier
and divider, the model and the datasheet built from it are not done yet; they
stand in `signoff/pending`.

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

Other targets record what CI does not run: `make blocks` (block benches at
three corners), `make psrr-transient` (supply rejection with the clock
running), `make loop-noload` (phase margin with only the divider as load) and
`make loadsteps` (the load step at every corner).

The tools are ngspice, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy,
pytest and GNU make. `.ci/run` installs the Python packages in a virtual
environment under `build/`.

## 5. Documents

| Document | Contents |
|---|---|
| `doc/design_notes.rst` | blocks as built, block bench figures, each design failure met with its cause and fix, longer records |
| `doc/design_review.rst` | the findings of the design review, with the bench or test that covers each and its result |
| `signoff/dill_boost.limits.toml` | the specification's limits and corners, a locked copy |
| `signoff/pending` | every row, block and fault not met or not built yet |
