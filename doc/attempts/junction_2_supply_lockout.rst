=====================================================================
Well junctions, attempt 2: holding the pump off at low VIN
=====================================================================

Row: junction_powerup (the plates' first edges on the VIN ramp forward-bias
the plate to n-well junction near 0.4 V at VIN of about 1.06 V).

Change: a supply lockout, an NMOS threshold on a divider of VIN, that kept
the clock from the plates until VIN was high enough for the wells to follow.

Run: the lockout alone at the four corners (signoff sim, schematic).

Figure: its release spread from a VIN of 0.975 V to 1.65 V over the corners,
so that at ss it would hold the pump off across most of the input range and
at ff it released where the junctions are already at risk. It was dropped.
