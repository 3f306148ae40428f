=====================================================================
Well junctions, attempt 3: p-well and n-well selector sizes
=====================================================================

Rows: junction_startup, 0.527 V at ff_hot in the 1.2 V range (p-well to
plate as a plate falls 1.6 V in 1 ns on the first enabled cycles, the
plates having idled at 1.1 V, VPUMP less the output PMOS threshold, at
125 C), and junction_powerup, 0.410 V at ss_cold in the 1.2 V range (plate
to n-well on the first edges of the VIN ramp).

Change, one at a time in copies: p-well selector (xmc1, xmc2) 1 to 4 um;
the same with the n-well plate switches 3 to 6 um; p-well selector 2 um with
the p-well capacitor xcpw 1 pF to 0.3 pF; plate pull-downs xmh3, xmh4 with
L of 20 to 5 um.

Run: startup at ff_hot (1.2 V range, no load) and powerup at ss_cold and tt
(signoff sim, schematic).

Figures, worst of the three: 0.515 V (p-well 4 um), 0.513 V (with n-well
6 um), 0.493 V (smaller capacitor, where tt power-up rose to 0.454 V from
substrate to plate), 0.530 V (pull-downs). No size reached 0.4 V.
