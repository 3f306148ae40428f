*======================================================================
* harness.spice  sources and load around dill_boost
*======================================================================

.include circuits/dill_boost.spice

*---------------------------------------------------------------------
* Regulator
*---------------------------------------------------------------------
xdut  vin vout sense 0 en sel clk vref ibias vpump  dill_boost

*---------------------------------------------------------------------
* Supply and reference
*---------------------------------------------------------------------
* VIN is read at the pin, behind the source resistance.
rin      vin_source  vin     0.2
vref_in  vref_source 0       0.6
rref     vref_source vref    10k
vbias    bias_rail   0       {vdd}
ibias    bias_rail   ibias   2u
rbias    bias_rail   ibias   100meg

*---------------------------------------------------------------------
* Logic inputs
*---------------------------------------------------------------------
* The clock rests at clock_rest after clock_cycles periods (0: runs on).
vclock   clock_source 0  pulse({clock_rest} {clock_other} 0 1n 1n 24n 50n {clock_cycles})
rclock   clock_source clk     1k
ren      en_source    en      1k
rsel     sel_source   sel     1k

*---------------------------------------------------------------------
* Load
*---------------------------------------------------------------------
* SENSE is tied to VOUT at the load; the source is the loop's break.
vsense   sense   vout  dc 0  ac {sense_ac}
xcload   vout    0     sky130_fd_pr__cap_mim_m3_1  w=316  l=316
