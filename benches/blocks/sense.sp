* sense: pass to sense current ratio over VOUT and VDS

* The limit block's VIN has its own source, so that its current is the
* sense device's alone. Its bias is off (IBIAS at GND), which leaves only
* the sense resistor and the comparator's gates on SNS.
vdrain   drain  0  {vdd}
vrail    rail   0  {vdd}
vgate    gate   0  0
vout     out    0  0
vpump    vpump  0  {2*vdd - 0.4}
vlim     lim    0  0.8
xpass    drain  gate  out  0  sns  pass_device
xlimit   rail   vpump  0  sns  0  lim  current_limit

* Pass current for each point: about the limit at VDS 1.6 V, and 50 mA at
* 0.1 V, where the pass device cannot carry the limit at VOUT 1.5 V.
.param i_limit=200m i_dropout=50m
.csparam i_limit={i_limit} i_dropout={i_dropout}

.control
compose levels  values 0    0    0.75 0.75 1.5  1.5
compose drains  values 0.1  1.6  0.1  1.6  0.1  1.6
let k = 0
foreach tag v0_vds0p1 v0_vds1p6 v0p75_vds0p1 v0p75_vds1p6 v1p5_vds0p1 v1p5_vds1p6
  let level = const.levels[k]
  let vin_point = const.levels[k] + const.drains[k]
  let target = i_dropout + (i_limit - i_dropout)*(const.drains[k] gt 1)
  alter vout dc = $&level
  alter vdrain dc = $&vin_point
  alter vrail dc = $&vin_point
  dc vgate 0 5 2m

  let ipass = -i(vdrain)
  let isense = -i(vrail)
  let drop = v(rail) - v(sns)
  meas dc gate_{$tag} when ipass=$&target
  meas dc isense_{$tag} find isense when ipass=$&target
  meas dc drop_{$tag} find drop when ipass=$&target
  let ratio = target/isense_{$tag}
  let drop_mv = 1e3*drop_{$tag}
  echo "ratio_{$tag} = $&ratio"
  echo "drop_mv_{$tag} = $&drop_mv"
  let k = k + 1
end
.endc
.end
