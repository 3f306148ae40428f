* psrr: supply rejection at 25 mA, clock held, a linearized estimate
* the row reads 10 kHz alone
.param ac_start=1k ac_stop=100k
.include benches/psrr_held.spice
.end
