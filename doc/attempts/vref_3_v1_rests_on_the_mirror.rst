=====================================================================
Reference at release, attempt 3: V1 rests on the mirror's gate
=====================================================================

Row: vref_move, as in attempt 1.

Change: the switch that holds the first stage's output V1 while the
amplifier waits for READY (xmnoff3) ties it to the mirror's gate MIR,
V1's running level, instead of ground. The ramp of attempt 2 is kept.

Cause found: read in 0.2 us windows at ff_hot, VREF stood about 1.0 mV
high while V1 rose from 0.05 to 0.65 V over the first microsecond after
release, and about 0.6 mV once V1 had settled. The rise coupled through
the VREF device's gate-drain capacitance, on top of the tail's ramp through
its gate-to-well capacitance.

Run: startup at every corner and point of the row (signoff sim, amplifier
extracted, commit 60787ae).

Figure: 0.83 mV at ff_hot in the 1.2 V range with no load, the worst of the
16 runs, 0.06 mV the least. The row is met. Start-up settling at ss_cold is
8.49 us.
