*======================================================================
* dill_boost.spice  charge-pump boosted NMOS LDO, top level
*======================================================================

.subckt dill_boost VIN VOUT SENSE GND EN SEL CLK VREF IBIAS VPUMP

*---------------------------------------------------------------------
* Blocks
*---------------------------------------------------------------------
xclock    VIN VPUMP GND CLK EN SEL READY PH1 PH2 ENH ENHB SELH SELHB ENB SHDN  clock_gen
xpump     VIN PH1 PH2 VPUMP GND ENB                                            charge_pump
xready    VIN VPUMP GND VREF READY IBIAS                                       pump_ready
xamp      VPUMP GND VREF FB GATE IBIAS ENH ENHB ENB SHDN LIM                   error_amp
xpass     VIN GATE VOUT GND SNS                                                pass_device
xlimit    VIN VPUMP GND SNS IBIAS LIM                                          current_limit
xdivider  SENSE FB SELH SELHB GND                                              feedback_divider

*---------------------------------------------------------------------
* Routing
*---------------------------------------------------------------------
* wire estimate
cwgate   GATE   GND  300f
* wire estimate
cwph1    PH1    GND  100f
* wire estimate
cwph2    PH2    GND  100f
* wire estimate
cwfb     FB     GND  30f
* wire estimate
cwsense  SENSE  GND  50f
* wire estimate
cwready  READY  GND  20f
* wire estimate
cwshdn   SHDN   GND  20f
* wire estimate
cwsns    SNS    GND  50f
* wire estimate
cwlim    LIM    GND  20f

.ends dill_boost
