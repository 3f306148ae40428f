*======================================================================
* current_limit.spice  output current limit from the load sense
*======================================================================

.subckt current_limit VIN VPUMP GND SNS IBIAS LIM

* sense resistor
xrs     VIN    SNS    GND  sky130_fd_pr__res_high_po_5p73  l=2

.ends current_limit
