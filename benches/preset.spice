*======================================================================
* preset.spice  pumped rail and soft start near their running values
*======================================================================

* Benches of settled figures start here, enabled, so that they skip the
* pump's rise and the soft start, which the startup and powerup benches
* cover. preset_vin is the bench's VIN at t = 0. The operating point then
* finds the regulator in regulation, and only the bench's own load and
* supply steps remain.
.ic v(vpump)={2*preset_vin - 0.3} v(xdut.xamp.refss)=0.6
