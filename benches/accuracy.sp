* accuracy: output error over range, load and input
.include benches/harness.spice

*--- segments
* Eight settled segments: both ranges, 0 and 50 mA, 1.65 and 1.98 V in.
* Segments after a step in VIN get 10 us, since VOUT then settles with
* the level shift's 1.6 us time constant. Segments after a load release
* get 8 us: the follower cannot sink, so VOUT falls only at the divider's
* current.
.param t_enable=0.5u span=1u
.param t0=12u t1=17u t2=27u t3=35u t4=40u t5=45u t6=55u t7=63u
.csparam t0={t0} t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6} t7={t7} span={span}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  pwl(0 1.65 {t1} 1.65 {t1+1u} 1.98 {t5} 1.98 {t5+1u} 1.65)
ven      en_source   0  pwl(0 0 {t_enable} 0 {t_enable+1n} {vlogic})
vsel     sel_source  0  pwl(0 0 {t3} 0 {t3+1n} {vlogic})
iload    vout        0  pwl(0 0 {t0} 0 {t0+1u} 50m {t2} 50m {t2+1u} 0 {t4} 0 {t4+1u} 50m {t6} 50m {t6+1u} 0)

.control
save vout
tran 1n $&t7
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
