*======================================================================
* preset.spice  pumped rail and soft start near their running values
*======================================================================

* Benches of settled figures start here, enabled, so that they skip the
* pump's rise and the soft start, which the startup and powerup benches
* cover. preset_vin is the bench's VIN at t = 0. The operating point then
* finds the regulator in regulation, and only the bench's own load and
* supply steps remain.
.ic v(vpump)={2*preset_vin - 0.3} v(xdut.xamp.refss)={2*preset_vin - 0.3}

* The pump-ready detector is bistable, and an operating point that fails
* Newton and gmin stepping falls back to a transient one in the disabled
* state (two of 24 mismatch samples of the extracted amplifier at tt). The
* nodesets place READY high. The held-clock benches set these nodes again
* after this file, and ngspice keeps the later value.
.nodeset v(xdut.ready)={2*preset_vin - 0.3} v(xdut.xready.stage2)={2*preset_vin - 0.3}
.nodeset v(xdut.xready.ready_bar)=0
