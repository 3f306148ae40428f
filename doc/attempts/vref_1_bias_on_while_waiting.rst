=====================================================================
Reference at release, attempt 1: amplifier bias on while waiting
=====================================================================

Row: vref_move (the project's own row: VREF at the pin, behind 10 kOhm,
moves 1 mV or less between before enable, the microsecond after READY
rises, and settled).

Change: the amplifier's PBIAS pull-up on ENH removed, so that the bias, the
tail and the soft-start source run whenever EN is high and the tail rests on
REFSS when READY rises. The dummy load in the pump-ready detector went from
60 to 50 fingers to match.

Run: startup at every corner and point of the row (signoff sim, extracted
amplifier).

Figure: at tt 5.0 mV before the change (a 22 to 31 mV kick for 0.2 us as
the tail rose from 0.35 to 1.1 V) and 0.77 to 1.12 mV after it. After it,
0.15 mV at ss_cold, 0.63 to 0.65 mV at ss_hot and 1.67 to 1.99 mV at
ff_hot. The rest comes from the soft start's ramp of the tail through the
pair's gate-to-well capacitance (design notes 2.20).
