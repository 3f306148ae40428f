=====================================================================
Reference at release, attempt 2: a slow ramp flat over temperature
=====================================================================

Row: vref_move, as in attempt 1.

Change: the soft start's ramp current comes from a copy of IBIAS (one 2/2 um
finger of the bias diode into a 4/4 um PMOS diode, mirrored 3:4 into
REFSS) instead of a 1:1 copy of PBIAS, so it is 0.75 uA at every
temperature instead of about 2 uA rising 25 % from -40 to 125 C. REFSS now
rises at 0.10 to 0.13 V/us over the corners, against about 0.3 V/us at tt
before.

Run: startup at every corner and point of the row (signoff sim, schematic
amplifier), then the sign-off run of commit ce37fca with the amplifier
extracted.

Figure: on the schematic 0.82 to 0.94 mV at ff_hot, 0.58 to 0.72 mV at tt,
0.40 mV at ss_hot and 0.11 mV at ss_cold, against 1.67 to 1.99 mV, 0.77 to
1.12 mV, 0.63 mV and 0.15 mV after attempt 1. A first try at 1 uA from a
narrower 1/2 um NMOS gave 0.99 mV at ff_hot, because the narrow device
gave 30 % less current at ss_cold and the spread over the corners grew.
With the amplifier extracted the row was still missed: 1.08 mV at ff_hot in
the 1.2 V range with no load. Start-up settling at ss_cold went from 5.3 to
5.6 us to 8.3 to 8.4 us, inside the 10 us limit, so the ramp cannot slow
much further.
