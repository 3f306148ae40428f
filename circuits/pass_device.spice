*======================================================================
* pass_device.spice  native 5 V NMOS pass follower
*======================================================================

.subckt pass_device VIN GATE VOUT GND

* 160 fingers of 100 um: triode current at 150 mV dropout and ss
* keeps 3x the 50 mA load, and the width sets the drain's PSRR share.
xpass  VIN GATE VOUT GND  sky130_fd_pr__nfet_05v0_nvt  w=16000  l=0.9  nf=160
+ ad=2400  as=2400  pd=16096  ps=16096

.ends pass_device
