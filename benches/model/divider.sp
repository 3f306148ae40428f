* model divider: ratio, string, tap switch and tap noise

*--- range switches on the pumped level
vgate    gate_level    0       {vpump_dc}
eselh    selh          0       gate_level 0 {high_range}
eselhb   selhb         0       gate_level 0 {1 - high_range}

*--- dividers under test
* The second copy takes 1 uA out of FB, which reads the Thevenin
* resistance there. The third has every tap switch off, so that the
* noise analysis sees the string alone: a fully-on 5 V NMOS switch is
* given a negative thermal noise by the kit.
vsense   sense         0       {vout_nominal}
xdiv     sense fb      selh selhb 0  feedback_divider
xload    sense fb_load selh selhb 0  feedback_divider
iload    fb_load       0       1u
vquiet   sense_quiet   0       dc {vout_nominal} ac 1
xquiet   sense_quiet fb_quiet 0 0 0  feedback_divider

.control
set num_threads=1
op
let div_ratio = v(fb)/v(sense)
let div_thevenin = (v(fb) - v(fb_load))/1u
let div_string = v(sense_quiet)/(-i(vquiet))
echo "ratio $&div_ratio" > divider.txt
echo "thevenin $&div_thevenin" >> divider.txt
echo "string $&div_string" >> divider.txt

* tap noise before the switch
set wr_singlescale
set wr_vecnames
if $&div_ratio < 0.45
  noise v(xquiet.tap4) vquiet dec 20 10 100k 1
else
  noise v(xquiet.tap5) vquiet dec 20 10 100k 1
end
print all > divider_noise_devices.txt
setplot previous
wrdata divider_noise.dat onoise_spectrum
.endc
