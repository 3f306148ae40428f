=======================================================
PSRR with the running pump, attempt 2: replica zero
=======================================================

Row: psrr (at least 40 dB at 10 kHz and 25 mA), held clock with VPUMP driven
at the running pump's VPUMP/VIN.

Diagnosis: with VPUMP driven alone, V1 moved 0.36 V at 42 degrees per volt of
VIN at 10 kHz (ss_hot, 1.5 V range), because the level shift follows VPUMP
only about 0.88 in magnitude and lags it by the R_LS C_LS corner; V1's motion
draws current through Cc, which the input pair must supply.

Change: C_REP (cap_mim_m3_1, 45 x 45 um, 4.2 pF) across the replica's R_REP,
so that the replica current, and the shift with it, carries the zero of
R_LS C_LS. R_LS unchanged (42 um end segment).

Run: psrr at ss_hot, 1.5 V range (signoff sim, schematic).

Figure: 42.7 dB. Above 40 dB, but not the 3 dB of margin that the repair
asks for; the in-phase part of V1's motion (the 0.88 tracking) remained.
