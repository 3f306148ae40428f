* short_startup: enable with the output shorted through 0.1 Ohm
.include benches/harness.spice

*--- timing
.param t_enable=1u t_stop=14u span=2u
.csparam t_enable={t_enable} t_stop={t_stop} span={span}

*--- sources
.param clock_rest=0 clock_other={vlogic} clock_cycles=0 sense_ac=0
vsupply  vin_source  0  {vdd}
ven      en_source   0  pwl(0 0 {t_enable} 0 {t_enable+1n} {vlogic})
vsel     sel_source  0  {high_range*vlogic}

*--- short, present from the start
vshort   ctl  0  1
s1       vout 0 ctl 0 sw1
.model sw1 sw(vt=0.5 vh=0.1 ron=0.1 roff=1e12)

.control
save vout vpump i(vsupply) xdut.ready
tran 1n $&t_stop 0 10n

* limited current over the last 40 clock periods
let from = t_stop - span
meas tran supply_mean avg i(vsupply) from=$&from to=$&t_stop
let current_ma = -1e3*supply_mean
echo "current_ma = $&current_ma"

* READY: first rise (-1 if never), later falls, and its state at the end
let ready = v(xdut.ready) gt 0.5*v(vpump)
let last = length(ready) - 1
let k = 0
while k lt last
  if ready[k] gt 0.5
    break
  end
  let k = k + 1
end
let rose = ready[k] gt 0.5
let rise_us = rose*1e6*(time[k] - t_enable) - (1 - rose)
let falls = 0
if k lt last
  let below = last - 1
  let next = k + 1
  let before = ready[$&k,$&below]
  let after = ready[$&next,$&last]
  let falls = length(before)*mean(before*(1 - after))
end
let ready_end = ready[last]
echo "ready_rise_us = $&rise_us"
echo "ready_falls = $&falls"
echo "ready_end = $&ready_end"

* VPUMP from READY's first rise on, or over the whole run if it never rose
let pumped = v(vpump)
if rose
  let tail = pumped[$&k,$&last]
else
  let tail = pumped
end
let vpump_min_v = vecmin(tail)
echo "vpump_min_v = $&vpump_min_v"
.endc
.end
