* feedback_divider: ratio in both ranges and tap switch resistance

*--- dividers under test
* Each range twice: the second copy takes 1 uA into FB, which reads the
* switch in series with the tap's 9 kOhm.
.param vpump_level={2*vdd - 0.4}
xlow        sense_low   fb_low    0            gate_high  0  feedback_divider
xlow_load   sense_low   fb_low1   0            gate_high  0  feedback_divider
xhigh       sense_high  fb_high   gate_high    0          0  feedback_divider
xhigh_load  sense_high  fb_high1  gate_high    0          0  feedback_divider

*--- sources
vlow    sense_low   0  1.2
vhigh   sense_high  0  1.5
vgate   gate_high   0  {vpump_level}
ilow    0  fb_low1   1u
ihigh   0  fb_high1  1u

.control
op
let ratio_low = v(fb_low)/v(sense_low)
let ratio_high = v(fb_high)/v(sense_high)
let rout_low = (v(fb_low1) - v(fb_low))/1e-6/1e3
let rout_high = (v(fb_high1) - v(fb_high))/1e-6/1e3
let current_ua = -i(vhigh)*1e6/2
let string_kohm = 1.5/current_ua*1e3
let ron_low = (rout_low - 0.25*string_kohm)*1e3
let ron_high = (rout_high - 0.24*string_kohm)*1e3
echo "ratio_low = $&ratio_low"
echo "ratio_high = $&ratio_high"
echo "rout_low_kohm = $&rout_low"
echo "rout_high_kohm = $&rout_high"
echo "current_high_ua = $&current_ua"
echo "ron_low_ohm = $&ron_low"
echo "ron_high_ohm = $&ron_high"
.endc
.end
