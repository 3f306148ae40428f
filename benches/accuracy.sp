* accuracy: output error over range, load and input
.include benches/harness.spice
.include benches/relaxed_steps.spice
.include benches/preset.spice

*--- runs
* Four transients, one for each range and input (1.65 and 1.98 V), each
* from the preset state: the output at no load, judged on the last two
* half microseconds before t0, then at 50 mA after a 1 us load ramp,
* judged before t1. Each state starts from its own operating point, so no
* segment waits for an unloaded output to fall at the divider's current
* after a load release or a fall in VIN, which the follower cannot sink.
* The unloaded segment gets 4 us: the operating point is the settled
* state, but the pump's first cycles from it lift VPUMP by about 50 mV,
* and the unloaded output rings with the no-load loop for 3 us (15 mV at
* first in a mismatch sample at ss_hot, still moving 2.3 mV a half
* microsecond at 3 us). A VPUMP preset 50 or 100 mV lower moved the ring
* but did not shorten it.
.param span=0.5u t0=4u t1=7u
.param vin_level=1.65 sel_level=0 preset_vin={vin_level}
.csparam t0={t0} t1={t1} span={span}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  {vin_level}
ven      en_source   0  {vlogic}
vsel     sel_source  0  {sel_level*vlogic}
iload    vout        0  pwl(0 0 {t0} 0 {t0+1u} 50m)

.control
save vout
set wr_singlescale
set wr_vecnames
echo "span $&span" > accuracy.txt
echo "segments 8" >> accuracy.txt

* run 0: 1.2 V range, 1.65 V in
alterparam vin_level = 1.65
alterparam sel_level = 0
reset
tran 1n $&t1 0 10n
wrdata accuracy_0.dat v(vout)
echo "stop0 $&t0" >> accuracy.txt
echo "high0 0" >> accuracy.txt
echo "run0 0" >> accuracy.txt
echo "stop1 $&t1" >> accuracy.txt
echo "high1 0" >> accuracy.txt
echo "run1 0" >> accuracy.txt

* run 1: 1.5 V range, 1.65 V in
alterparam vin_level = 1.65
alterparam sel_level = 1
reset
tran 1n $&t1 0 10n
wrdata accuracy_1.dat v(vout)
echo "stop2 $&t0" >> accuracy.txt
echo "high2 1" >> accuracy.txt
echo "run2 1" >> accuracy.txt
echo "stop3 $&t1" >> accuracy.txt
echo "high3 1" >> accuracy.txt
echo "run3 1" >> accuracy.txt

* run 2: 1.2 V range, 1.98 V in
alterparam vin_level = 1.98
alterparam sel_level = 0
reset
tran 1n $&t1 0 10n
wrdata accuracy_2.dat v(vout)
echo "stop4 $&t0" >> accuracy.txt
echo "high4 0" >> accuracy.txt
echo "run4 2" >> accuracy.txt
echo "stop5 $&t1" >> accuracy.txt
echo "high5 0" >> accuracy.txt
echo "run5 2" >> accuracy.txt

* run 3: 1.5 V range, 1.98 V in
alterparam vin_level = 1.98
alterparam sel_level = 1
reset
tran 1n $&t1 0 10n
wrdata accuracy_3.dat v(vout)
echo "stop6 $&t0" >> accuracy.txt
echo "high6 1" >> accuracy.txt
echo "run6 3" >> accuracy.txt
echo "stop7 $&t1" >> accuracy.txt
echo "high7 1" >> accuracy.txt
echo "run7 3" >> accuracy.txt
.endc
.end
