===================================================================
PSRR with the running pump, attempt 1: cancelling capacitor at MIR
===================================================================

Row: psrr (at least 40 dB at 10 kHz and 25 mA), with the held-clock run
driving VPUMP at the running pump's VPUMP/VIN.

Starting point: 38.1 dB at ss_hot in the 1.5 V range (the psrr bench with the
VPUMP drive, on the first circuit, schematic), VPUMP/VIN 1.98.

Change: a capacitor equal to C_LS (cap_mim_m3_1, 36 x 36 um) from G2 to the
mirror's diode node MIR, meant to mirror C_LS's displacement current out of
V1.

Run: psrr at ss_hot, 1.5 V range, and loop at ff_hot, 1.2 V range, no load
(signoff sim, schematic).

Figure: 26.7 dB, and 9.0 degrees of phase margin. G2 is fed by a current
source, so the new capacitor takes its current out of the R_LS branch as
well as putting it into the mirror, and the error into V1 doubles instead of
cancelling. Not kept.
