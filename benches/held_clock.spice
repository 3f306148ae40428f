*======================================================================
* held_clock.spice  clock stopped in either phase, then AC
*======================================================================

*---------------------------------------------------------------------
* Clock stop
*---------------------------------------------------------------------
* The clock stops high (phase a) or low (phase b) after clock_cycles
* periods. The state is read 40 ns after the last edge, once the boosted
* plate has shared its charge with VPUMP (to within 10 mV at ss_hot);
* VPUMP has then drooped about 10 mV.
.csparam t_read={(clock_cycles - 1)*50n + 66n} vlogic_level={vlogic}
.csparam step_level={vin_step} step_time={t_step}
* Phase b needs no VIN step: it runs phase_b_cycles periods at the final
* VIN, which each bench sets (equal to clock_cycles where it steps nothing).
.csparam cycles_b={phase_b_cycles} t_read_b={(phase_b_cycles - 1)*50n + 66n}
* Each bench sweeps only the band it reads (ac_start to ac_stop, 20 points
* a decade): an AC point costs about 0.05 s of CPU on this netlist.
.csparam sweep_start={ac_start} sweep_stop={ac_stop}

*---------------------------------------------------------------------
* VPUMP hold
*---------------------------------------------------------------------
* 1 GH: a short at DC, open at every analysed frequency. Its series
* resistor is 1 GOhm during the transient, so it does not load VPUMP.
* The holds are 1 uH during the transient. At 1 GH, with about a
* nanoampere through each, some mismatch samples' transients stalled at
* the first clock edge with "timestep too small".
.param hold_v=0 hold_r=1e9 hold_l=1G
vhold    hold_source  0          {hold_v}
rhold    hold_source  hold_node  {hold_r}
lhold    hold_node    vpump      {hold_l}

*---------------------------------------------------------------------
* Plate hold
*---------------------------------------------------------------------
* With the flying capacitors open at DC the cross-coupled switches form
* a latch with a metastable midpoint, and nodesets alone lose it once
* Newton falls back to gmin stepping. The plates hold their charge while
* the clock is held, so the same 1 GH hold pins each at its transient
* value for the operating point and leaves it free for the AC.
.param top1_hold={vdd} top2_hold={vdd}
vtop1    top1_source  0          {top1_hold}
rtop1    top1_source  top1_node  {hold_r}
ltop1    top1_node    xdut.xpump.t1  {hold_l}
vtop2    top2_source  0          {top2_hold}
rtop2    top2_source  top2_node  {hold_r}
ltop2    top2_node    xdut.xpump.t2  {hold_l}

*---------------------------------------------------------------------
* Operating-point guess
*---------------------------------------------------------------------
* Every other node that Newton needs is set from the transient too.
.param gate_hold=0 vout_hold=0 v1_hold=0 g2_hold=0 tail_hold=0 fb_hold=0
.param limit_a_hold=0 limit_b_hold=0 limit_tail_hold=0
.param pwell_hold=0 nwell_hold={vdd} ready_hold=0 stage2_hold=0 ready_bar_hold=0
.param pump_drive=0 drive_c=1f
* With the current limit's comparator in, Newton alone did not reach the
* held point in 2000 iterations, which then cost more than the AC. The
* plates and VPUMP are pinned, so gmin stepping keeps the held state, and
* the 20 mV check confirms it.
.options itl1=100
.nodeset v(xdut.gate)={gate_hold} v(vout)={vout_hold} v(xdut.fb)={fb_hold}
.nodeset v(xdut.lim)={v1_hold} v(xdut.xamp.g2)={g2_hold} v(xdut.xamp.tail)={tail_hold}
* the current limit's comparator, idle below the limit with DB near VPUMP
.nodeset v(xdut.xlimit.da)={limit_a_hold} v(xdut.xlimit.db)={limit_b_hold} v(xdut.xlimit.tail)={limit_tail_hold}
.nodeset v(xdut.xpump.pwell)={pwell_hold} v(xdut.xpump.nwell)={nwell_hold}
* the detector's latch holds READY high
.nodeset v(xdut.ready)={ready_hold} v(xdut.xready.stage2)={stage2_hold} v(xdut.xready.ready_bar)={ready_bar_hold}

.control
save vin vpump vout xdut.xpump.t1 xdut.xpump.t2 xdut.gate xdut.fb xdut.lim xdut.xamp.g2 xdut.xamp.tail
save xdut.xlimit.da xdut.xlimit.db xdut.xlimit.tail
save xdut.xpump.pwell xdut.xpump.nwell xdut.ready xdut.xready.stage2 xdut.xready.ready_bar
set wr_singlescale
set wr_vecnames
foreach high 1 0

  * phase a rests with the clock high, phase b low
  if $high = 1
    set phase = a
    set t_phase = "$&t_read"
    alterparam clock_rest = $&vlogic_level
    alterparam clock_other = 0
  else
    set phase = b
    alterparam clock_rest = 0
    alterparam clock_other = $&vlogic_level
    alterparam clock_cycles = $&cycles_b
    alterparam vin_step = 0
    set t_phase = "$&t_read_b"
  end
  alterparam hold_r = 1e9
  alterparam hold_l = 1u
  alterparam drive_c = 1f
  reset
  tran 1n $t_phase 0 10n

  * The run ends here if the transient stopped short or made no plot,
  * since the measures below still print values over missing windows.
  let finished = 0
  let finished = time[length(time) - 1] gt $t_phase - 1p
  if finished = 0
    echo "Error: the phase $phase transient stopped short of $t_phase s"
    quit 1
  end

  * state at the stop edge
  let last = length(time) - 1
  let value = v(vpump)[last]
  echo "tran_vpump $&value" > held_{$phase}.txt
  set vpump_held = "$&value"
  let value = v(xdut.xpump.t1)[last]
  echo "tran_top1 $&value" >> held_{$phase}.txt
  set top1_held = "$&value"
  let value = v(xdut.xpump.t2)[last]
  echo "tran_top2 $&value" >> held_{$phase}.txt
  set top2_held = "$&value"
  let value = v(xdut.gate)[last]
  echo "tran_gate $&value" >> held_{$phase}.txt
  set gate_held = "$&value"
  let value = v(vout)[last]
  echo "tran_vout $&value" >> held_{$phase}.txt
  set vout_held = "$&value"
  let value = v(xdut.fb)[last]
  echo "tran_fb $&value" >> held_{$phase}.txt
  set fb_held = "$&value"
  let value = v(xdut.lim)[last]
  echo "tran_v1 $&value" >> held_{$phase}.txt
  set v1_held = "$&value"
  let value = v(xdut.xamp.g2)[last]
  echo "tran_g2 $&value" >> held_{$phase}.txt
  set g2_held = "$&value"
  let value = v(xdut.xamp.tail)[last]
  echo "tran_tail $&value" >> held_{$phase}.txt
  set tail_held = "$&value"
  let value = v(xdut.xlimit.da)[last]
  echo "tran_limit_a $&value" >> held_{$phase}.txt
  set limit_a_held = "$&value"
  let value = v(xdut.xlimit.db)[last]
  echo "tran_limit_b $&value" >> held_{$phase}.txt
  set limit_b_held = "$&value"
  let value = v(xdut.xlimit.tail)[last]
  echo "tran_limit_tail $&value" >> held_{$phase}.txt
  set limit_tail_held = "$&value"
  let value = v(xdut.xpump.pwell)[last]
  echo "tran_pwell $&value" >> held_{$phase}.txt
  set pwell_held = "$&value"
  let value = v(xdut.xpump.nwell)[last]
  echo "tran_nwell $&value" >> held_{$phase}.txt
  set nwell_held = "$&value"
  let value = v(xdut.ready)[last]
  echo "tran_ready $&value" >> held_{$phase}.txt
  set ready_held = "$&value"
  let value = v(xdut.xready.stage2)[last]
  echo "tran_stage2 $&value" >> held_{$phase}.txt
  set stage2_held = "$&value"
  let value = v(xdut.xready.ready_bar)[last]
  echo "tran_ready_bar $&value" >> held_{$phase}.txt
  set ready_bar_held = "$&value"

  * running pump's VPUMP/VIN, where the bench steps VIN
  if $high = 1
    if step_level > 0
      let window_low = step_time - 1u
      let window_mid = step_time + 3u
      let window_high = step_time + 4u
      let window_end = step_time + 5u

      * windows inside the run
      if window_end > time[length(time) - 1]
        echo "Error: the VIN step's windows end after the transient"
        quit 1
      end
      let pump_gain = 0
      meas tran step_vin_low    avg v(vin)   from=$&window_low  to=$&step_time
      meas tran step_vpump_low  avg v(vpump) from=$&window_low  to=$&step_time
      meas tran step_vin_high   avg v(vin)   from=$&window_high to=$&window_end
      meas tran step_vpump_mid  avg v(vpump) from=$&window_mid  to=$&window_high
      meas tran step_vpump_high avg v(vpump) from=$&window_high to=$&window_end
      let pump_gain = (step_vpump_high - step_vpump_low)/(step_vin_high - step_vin_low)

      * no AC without the pump gain: a failed measure leaves it at 0
      if pump_gain <= 0
        echo "Error: no pump gain from the VIN step"
        quit 1
      end
      echo "vin_low $&step_vin_low" > pump_gain.txt
      echo "vin_high $&step_vin_high" >> pump_gain.txt
      echo "vpump_low $&step_vpump_low" >> pump_gain.txt
      echo "vpump_mid $&step_vpump_mid" >> pump_gain.txt
      echo "vpump_high $&step_vpump_high" >> pump_gain.txt
      alterparam pump_drive = $&pump_gain
    end
  end

  * held operating point
  alterparam hold_r = 1m
  alterparam hold_l = 1G
  alterparam drive_c = 1
  alterparam hold_v = $vpump_held
  alterparam top1_hold = $top1_held
  alterparam top2_hold = $top2_held
  alterparam gate_hold = $gate_held
  alterparam vout_hold = $vout_held
  alterparam fb_hold = $fb_held
  alterparam v1_hold = $v1_held
  alterparam g2_hold = $g2_held
  alterparam tail_hold = $tail_held
  alterparam limit_a_hold = $limit_a_held
  alterparam limit_b_hold = $limit_b_held
  alterparam limit_tail_hold = $limit_tail_held
  alterparam pwell_hold = $pwell_held
  alterparam nwell_hold = $nwell_held
  alterparam ready_hold = $ready_held
  alterparam stage2_hold = $stage2_held
  alterparam ready_bar_hold = $ready_bar_held
  reset
  op
  let value = v(vpump)
  echo "op_vpump $&value" >> held_{$phase}.txt
  let value = v(xdut.xpump.t1)
  echo "op_top1 $&value" >> held_{$phase}.txt
  let value = v(xdut.xpump.t2)
  echo "op_top2 $&value" >> held_{$phase}.txt
  let value = v(xdut.gate)
  echo "op_gate $&value" >> held_{$phase}.txt
  let value = v(vout)
  echo "op_vout $&value" >> held_{$phase}.txt
  let value = v(xdut.fb)
  echo "op_fb $&value" >> held_{$phase}.txt
  let value = v(xdut.lim)
  echo "op_v1 $&value" >> held_{$phase}.txt
  let value = v(xdut.xamp.g2)
  echo "op_g2 $&value" >> held_{$phase}.txt
  let value = v(xdut.xamp.tail)
  echo "op_tail $&value" >> held_{$phase}.txt
  let value = v(xdut.xlimit.da)
  echo "op_limit_a $&value" >> held_{$phase}.txt
  let value = v(xdut.xlimit.db)
  echo "op_limit_b $&value" >> held_{$phase}.txt
  let value = v(xdut.xlimit.tail)
  echo "op_limit_tail $&value" >> held_{$phase}.txt
  let value = v(xdut.xpump.pwell)
  echo "op_pwell $&value" >> held_{$phase}.txt
  let value = v(xdut.xpump.nwell)
  echo "op_nwell $&value" >> held_{$phase}.txt
  let value = v(xdut.ready)
  echo "op_ready $&value" >> held_{$phase}.txt
  let value = v(xdut.xready.stage2)
  echo "op_stage2 $&value" >> held_{$phase}.txt
  let value = v(xdut.xready.ready_bar)
  echo "op_ready_bar $&value" >> held_{$phase}.txt

  * small signal
  ac dec 20 $&sweep_start $&sweep_stop
  wrdata held_{$phase}.dat v(vin) v(vout) v(sense)
end
.endc
