===========================================================
PSRR with the running pump, attempt 3: feed-forward to V1
===========================================================

Row: psrr (at least 40 dB at 10 kHz and 25 mA), held clock with VPUMP driven
at the running pump's VPUMP/VIN.

Change: on top of attempt 2, 0.47 pF (cap_mim_m3_1, 15 x 15 um) from VPUMP to
V1, sized to supply the Cc current of V1's remaining motion.

Run: psrr at ss_hot, 1.5 V range, and loop at ff_hot, 1.2 V range, no load
(signoff sim, schematic).

Figure: 44.9 dB, but the no-load phase margin at ff_hot fell from 44.4 to
37.0 degrees: in the held loop VPUMP moves 0.43 V per volt of injection at
the crossing, and the capacitor feeds that into V1. Not kept.
