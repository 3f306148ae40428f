* psrr_curve: supply rejection from 10 Hz to 10 MHz at 25 mA, clock held
.param ac_start=10 ac_stop=10meg
.include benches/psrr_held.spice
.end
