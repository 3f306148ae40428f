=====================================================================
Well junctions, attempt 1: wider n-well selector on the plates
=====================================================================

Row: junction_powerup and junction_startup (the project's own rows: no well
junction of the pump forward-biased beyond 0.4 V).

Change: the n-well selector's plate switches (xma1, xma2) widened from 3 to
6 um, then to 4 um, so that the shared n-well keeps up with a plate that
rises above VPUMP in the first cycles.

Run: powerup at tt in the 1.5 V range (signoff sim, schematic, before the
p-well capacitor xcpw was added).

Figure: plate to n-well fell below 0.4 V, but a plate then undershot ground
and the substrate to n+ junction reached 0.437 V (6 um) and 0.44 V (4 um).
The switches went back to 3 um, where plate to n-well was 0.3998 V.
