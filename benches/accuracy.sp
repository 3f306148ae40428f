* accuracy: output error over range, load and input
.include benches/harness.spice
.include benches/relaxed_steps.spice
.include benches/preset.spice
.param preset_vin=1.65

*--- segments
* Eight settled segments: both ranges, 0 and 50 mA, 1.65 and 1.98 V in,
* each judged on its last two half microseconds. Segments after a step
* in VIN down or a load release get 6.5 us, because the follower cannot
* sink and VOUT falls only at the divider's current.
.param span=0.5u
.param t0=2.5u t1=5.5u t2=10.5u t3=17u t4=19.5u t5=22.5u t6=28u t7=33u
.csparam t0={t0} t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6} t7={t7} span={span}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  pwl(0 1.65 {t1} 1.65 {t1+1u} 1.98 {t5} 1.98 {t5+1u} 1.65)
ven      en_source   0  {vlogic}
vsel     sel_source  0  pwl(0 0 {t3} 0 {t3+1n} {vlogic})
iload    vout        0  pwl(0 0 {t0} 0 {t0+1u} 50m {t2} 50m {t2+1u} 0 {t4} 0 {t4+1u} 50m {t6} 50m {t6+1u} 0)

.control
save vout
tran 1n $&t7 0 10n
set wr_singlescale
set wr_vecnames
wrdata accuracy.dat v(vout)
echo "span $&span" > accuracy.txt
echo "segments 8" >> accuracy.txt
echo "stop0 $&t0" >> accuracy.txt
echo "stop1 $&t1" >> accuracy.txt
echo "stop2 $&t2" >> accuracy.txt
echo "stop3 $&t3" >> accuracy.txt
echo "stop4 $&t4" >> accuracy.txt
echo "stop5 $&t5" >> accuracy.txt
echo "stop6 $&t6" >> accuracy.txt
echo "stop7 $&t7" >> accuracy.txt
echo "high0 0" >> accuracy.txt
echo "high1 0" >> accuracy.txt
echo "high2 0" >> accuracy.txt
echo "high3 0" >> accuracy.txt
echo "high4 1" >> accuracy.txt
echo "high5 1" >> accuracy.txt
echo "high6 1" >> accuracy.txt
echo "high7 1" >> accuracy.txt
.endc
.end
