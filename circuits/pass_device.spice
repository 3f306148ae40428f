*======================================================================
* pass_device.spice  native 5 V NMOS pass follower and load sense
*======================================================================

.subckt pass_device VIN GATE VOUT GND SNS

* 160 fingers of 100 um: triode current at 150 mV dropout and ss
* keeps 3x the 50 mA load, and the width sets the drain's PSRR share.
xpass   VIN  GATE VOUT GND  sky130_fd_pr__nfet_05v0_nvt  w=16000  l=0.9  nf=160
+ ad=2400  as=2400  pd=16096  ps=16096

* One more finger of the same size senses the load at 1/160. Its source
* is on VOUT, so it tracks the pass device from a short to dropout, and
* its current is read on the drain side.
xsense  SNS  GATE VOUT GND  sky130_fd_pr__nfet_05v0_nvt  w=100    l=0.9  nf=1
+ ad=29    as=29    pd=200.58 ps=200.58

.ends pass_device
