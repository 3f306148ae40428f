=====================================================================
Well junctions, attempt 4: slower plate drivers
=====================================================================

Rows: junction_startup and junction_powerup, as in attempt 3.

Change, in copies: the bottom-plate drivers' output pair (xda9, xda10, xdb9,
xdb10) at a half, a third and two thirds of its width, so that the wells
follow slower plate edges, each alone and with the p-well selector at 2 um
and the n-well plate switches at 5 or 8 um.

Run: startup at ff_hot and powerup at ss_cold and tt (signoff sim,
schematic).

Figures, worst of the cases run: half width 0.480 V (ff_hot start-up, plate
to n-well); half width with 2 and 5 um selectors 0.418 V; a third with the
same selectors 0.526 V (ss_cold power-up, substrate to plate); half width
with 8 um plate switches 0.591 V; two thirds with 2 and 5 um 0.524 V; the
selectors alone 0.538 V. The worst case moves between the p-well at ff_hot
and a plate under ground at ss_cold with each change, and none reached
0.4 V at all three. Slower plates were not run through the pump's output and
PSRR rows, and at ss_cold the plate edges are already 4.5 ns. The circuit
stays as it was, and both rows stay open with their figures in the pending
list.
