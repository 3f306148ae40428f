*======================================================================
* relaxed_steps.spice  coarser time steps for settled output levels
*======================================================================

* The output's settled level needs less of the integrator than the pump's
* charge transfer: trtol 20 halves the time points and moves the output
* by a few 0.01 %, but moves VPUMP's mean by 5 mV, so benches that read
* VPUMP or the input current keep the default.
.options trtol=20
