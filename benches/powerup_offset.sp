* powerup_offset: power-up with the amplifier's input offset forced
.include benches/harness.spice
.include benches/relaxed_steps.spice

*--- forced offset
* The offset is put on the reference, which at the input pair is the
* same as the pair's own offset; vref_offset comes from --at.
.param offset_value={vref_offset}
.csparam offset_level={0.6 + offset_value}
.control
alter vref_in dc = $&offset_level
.endc

.include benches/powerup_run.spice
.end
