=========================================================
PSRR with the running pump, attempt 4: whole tracking
=========================================================

Row: psrr (at least 40 dB at 10 kHz and 25 mA), held clock with VPUMP driven
at the running pump's VPUMP/VIN.

Change: C_REP of attempt 2 moved to the replica's diode node REPP, and R_LS
raised to 21 % above R_REP (end segment 42 to 121 um), so that the shift
follows VPUMP whole and V1 stays still (1 mV per volt of VIN at 10 kHz). The
better tracking removed the held VPUMP's degeneration of the second stage and
cost 5.5 degrees of no-load phase margin at ff_hot, which Cc (3.7 to 4.6 pF)
and Rz (14.6 to 20 kOhm) restore.

Run: psrr at ss_hot in the 1.5 V range, the worst case, and loop at no load
at ff_hot, tt and ss_hot (signoff sim, schematic, before the pump's wells,
the detector and the new clock generator were wired in). The figures at
every corner and range are those of the sign-off run that the README names.

Figure: 46.9 dB at ss_hot in the 1.5 V range, with 48.4 degrees of no-load
phase margin at ff_hot in the 1.2 V range; the row is met with more than
3 dB of margin.
