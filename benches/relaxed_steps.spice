*======================================================================
* relaxed_steps.spice  coarser time steps for settled output levels
*======================================================================

* The output's settled level needs less of the integrator than the pump's
* charge transfer: trtol 20 halves the time points and moves the output
* by a few 0.01 %, but moves VPUMP's mean by 5 mV, so benches that read
* VPUMP or the input current keep the default. Newton stops at 10 uV and
* 100 pA, a tenth of the figures read here: 4 to 9 % less CPU, the output
* moved by 0.3 mV and VPUMP by 1 mV at most (accuracy, loop and startup
* at tt).
.options trtol=20 vntol=1e-5 abstol=1e-10
