* feedback_divider ratio: worse tap error of both ranges

*--- dividers under test
* Each range twice: the second copy takes 1 uA into FB, which reads the
* switch in series with the tap's 9 kOhm.
.param vpump_level={2*vdd - 0.4}
xlow        sense_low   fb_low    0       vpump   0  feedback_divider
xlow_load   sense_low   fb_low1   0       vpump   0  feedback_divider
xhigh       sense_high  fb_high   vpump   0       0  feedback_divider
xhigh_load  sense_high  fb_high1  vpump   0       0  feedback_divider

*--- amplifier gate load
cgate_low   fb_low   0  2p
cgate_high  fb_high  0  2p

*--- sources
vlow    sense_low   0  1.2
vhigh   sense_high  0  1.5
vpump   vpump       0  {vpump_level}
ilow    0  fb_low1   1u
ihigh   0  fb_high1  1u

.control
op
let ratio_low = v(fb_low)/v(sense_low)
let ratio_high = v(fb_high)/v(sense_high)
let error_low = 100*(ratio_low/0.5 - 1)
let error_high = 100*(ratio_high/0.4 - 1)
let low_worse = abs(error_low) ge abs(error_high)
let ratio_error = low_worse*error_low + (1 - low_worse)*error_high
let current_ua = -i(vhigh)*1e6/2
let string_kohm = 1.5/current_ua*1e3
let ron_low = ((v(fb_low1) - v(fb_low))/1e-6 - 0.25*string_kohm*1e3)
let ron_high = ((v(fb_high1) - v(fb_high))/1e-6 - 0.24*string_kohm*1e3)
echo "ratio_error_pct = $&ratio_error"
echo "error_low_pct = $&error_low"
echo "error_high_pct = $&error_high"
echo "ron_low_ohm = $&ron_low"
echo "ron_high_ohm = $&ron_high"
.endc
.end
