* powerup: VIN ramped up with EN high, settling, overshoot and well junctions
.include benches/harness.spice
.include benches/relaxed_steps.spice
.include benches/powerup_run.spice
.end
