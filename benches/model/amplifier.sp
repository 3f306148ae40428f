* model amplifier: operating point, gain, supply and gate couplings, noise

*--- pumped rail and enables
vpump    vpump         0       dc {vpump_dc} ac 0
renh     vpump         enh     1k
venhb    enhb_source   0       0
renhb    enhb_source   enhb    1k
venb     enb_source    0       0
renb     enb_source    enb     1k

*--- reference and bias
* The reference's 10 kOhm is a conductance, so that it makes no noise.
vref_in  vref_source   0       0.6
gref     vref_source   vref    vref_source vref 1e-4
vbias    bias_rail     0       {vdd}
ibias    bias_rail     ibias   2u
rbias    bias_rail     ibias   100meg

*--- amplifier and pass device at the load current
vsupply  vin_source    0       dc {vdd} ac 0
rin      vin_source    vin     0.2
xamp     vpump 0 vref inn gate ibias enh enhb enb 0 v1  error_amp
xpass    vin gate vout 0 vin                            pass_device
iload    vout          0       {load_current}
cwgate   gate          0       {wire_gate}

*--- divider as its own block measured it
* The divider's fully-on tap switch would give the noise analysis a
* negative thermal noise, so the string stands in as a noiseless ratio
* and conductance. The tap switch's noise is added in the model.
efb      fb            0       vout 0 {divider_ratio}
gstring  vout          0       vout 0 {1/divider_string}

*--- AC grounds and drives
* 1 kF holds VOUT at AC ground, or drives it, from 0.1 Hz up. 1 GH and
* 1 F close the loop at DC and open it for every analysed frequency.
cvout    vout          vout_drive  1k
vvout    vout_drive    0       dc 0 ac 0
lbreak   fb            inn     1G
cinj     inn           inn_drive   1
vinn     inn_drive     0       dc 0 ac 0

.control
set num_threads=1
save gate vout vin vpump inn fb vref vinn#branch vpump#branch
op
let amp_vgate = v(gate)
let amp_vout = v(vout)
let amp_vin = v(vin)
let amp_vinn = v(inn)
let amp_vos = v(inn) - v(vref)
let amp_vpump = v(vpump)
let amp_ipump = -i(vpump)
echo "vgate $&amp_vgate" > amplifier_op.txt
echo "vout $&amp_vout" >> amplifier_op.txt
echo "vin $&amp_vin" >> amplifier_op.txt
echo "vinn $&amp_vinn" >> amplifier_op.txt
echo "vos $&amp_vos" >> amplifier_op.txt
echo "vpump $&amp_vpump" >> amplifier_op.txt
echo "ipump $&amp_ipump" >> amplifier_op.txt

set wr_singlescale
set wr_vecnames

* gain from INN
alter @vinn[acmag] = 1
ac dec 20 0.1 100meg
wrdata amplifier_inn.dat v(gate) v(inn) i(vinn)
alter @vinn[acmag] = 0

* supply sensitivity
alter @vpump[acmag] = 1
ac dec 20 0.1 100meg
wrdata amplifier_pump.dat v(gate) v(vpump)
alter @vpump[acmag] = 0

* couplings of VOUT and VIN into the gate
alter @vvout[acmag] = 1
ac dec 20 0.1 100meg
wrdata amplifier_vout.dat v(gate) v(vout)
alter @vvout[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 20 0.1 100meg
wrdata amplifier_vin.dat v(gate) v(vin)
alter @vsupply[acmag] = 0

* input-referred noise at INN
save all
noise v(gate) vinn dec 20 10 100k 1
print all > amplifier_noise_devices.txt
setplot previous
wrdata amplifier_noise.dat inoise_spectrum onoise_spectrum
.endc
