* current_limit: onset, current into V1 and supply draw against the load

* The sense current is forced into SNS as the pass device's load over
* N = 160, and LIM is held at a level of V1. IBIAS is 2 uA into a copy of
* the amplifier's bias diode.
vin       vin        0  {vdd}
vpump     vpump      0  {2*vdd - 0.4}
vbias     bias_rail  0  {vdd}
ibias     bias_rail  ibias  2u
xdiode    ibias  ibias  0  0  sky130_fd_pr__nfet_g5v0d10v5  w=4  l=2  nf=2  ad=0.6  as=0.6  pd=5.2  ps=5.2
vload     load       0  0
gsense    sns        0  load  0  {1/160}
xlimit    vin  vpump  0  sns  ibias  lim  current_limit
vlim      lim        0  0.8

.control
dc vload 0 0.4 0.5m
let load = v(load)
let into_v1 = i(vlim)
let from_vpump = -i(vpump)
let from_vin = -i(vin)

* onset: 0.1 uA into V1, three times the budget below the limit
meas dc onset when into_v1=0.1u
meas dc at50 find into_v1 at=50m
meas dc at100 find into_v1 at=100m
meas dc most max into_v1
meas dc pump_idle find from_vpump at=0
meas dc vin_idle find from_vin at=0
let onset_ma = 1e3*onset
let v1_50ma_na = 1e9*at50
let v1_100ma_na = 1e9*at100
let v1_max_ua = 1e6*most
let vpump_idle_ua = 1e6*pump_idle
let vin_idle_ua = 1e6*vin_idle
echo "onset_ma = $&onset_ma"
echo "v1_50ma_na = $&v1_50ma_na"
echo "v1_100ma_na = $&v1_100ma_na"
echo "v1_max_ua = $&v1_max_ua"
echo "vpump_idle_ua = $&vpump_idle_ua"
echo "vin_idle_ua = $&vin_idle_ua"
.endc
.end
