*======================================================================
* held_clock.spice  clock stopped in either phase, then AC
*======================================================================

*---------------------------------------------------------------------
* Clock stop
*---------------------------------------------------------------------
* 200 cycles: the last clock edge is at 9.976 us. The plates are read
* 40 ns later, once the boosted plate has shared its charge with VPUMP
* (to within 10 mV at ss_hot); VPUMP has then drooped about 10 mV.
.param clock_cycles=200 t_read=10.016u
.csparam t_read={t_read} vlogic_level={vlogic}

*---------------------------------------------------------------------
* VPUMP hold
*---------------------------------------------------------------------
* 1 GH: a short at DC, open at every analysed frequency. Its series
* resistor is 1 GOhm during the transient, so it does not load VPUMP.
.param hold_v=0 hold_r=1e9
vhold    hold_source  0          {hold_v}
rhold    hold_source  hold_node  {hold_r}
lhold    hold_node    vpump      1G

*---------------------------------------------------------------------
* Latch state
*---------------------------------------------------------------------
* With the flying capacitors open at DC the cross-coupled switches form
* a latch with a metastable midpoint, so the plates are set from the
* transient, and so is every other node that Newton needs.
.param top1_hold={vdd} top2_hold={vdd} gate_hold=0 vout_hold=0
.param v1_hold=0 g2_hold=0 tail_hold=0 fb_hold=0
* Gmin stepping drops the nodesets, so plain Newton gets more iterations.
.options itl1=2000
.nodeset v(xdut.xpump.t1)={top1_hold} v(xdut.xpump.t2)={top2_hold}
.nodeset v(xdut.gate)={gate_hold} v(vout)={vout_hold} v(xdut.fb)={fb_hold}
.nodeset v(xdut.xamp.v1)={v1_hold} v(xdut.xamp.g2)={g2_hold} v(xdut.xamp.tail)={tail_hold}

.control
save vpump vout xdut.xpump.t1 xdut.xpump.t2 xdut.gate xdut.fb xdut.xamp.v1 xdut.xamp.g2 xdut.xamp.tail
foreach high 1 0

  * phase a rests with the clock high, phase b low
  if $high = 1
    set phase = a
    alterparam clock_rest = $&vlogic_level
    alterparam clock_other = 0
  else
    set phase = b
    alterparam clock_rest = 0
    alterparam clock_other = $&vlogic_level
  end
  alterparam hold_r = 1e9
  reset
  tran 1n $&t_read

  * state at the stop edge
  let last = length(time) - 1
  let tran_vpump = v(vpump)[last]
  let tran_top1 = v(xdut.xpump.t1)[last]
  let tran_top2 = v(xdut.xpump.t2)[last]
  let tran_gate = v(xdut.gate)[last]
  let tran_vout = v(vout)[last]
  let tran_fb = v(xdut.fb)[last]
  let tran_v1 = v(xdut.xamp.v1)[last]
  let tran_g2 = v(xdut.xamp.g2)[last]
  let tran_tail = v(xdut.xamp.tail)[last]
  echo "tran_vpump $&tran_vpump" > held_{$phase}.txt
  echo "tran_top1 $&tran_top1" >> held_{$phase}.txt
  echo "tran_top2 $&tran_top2" >> held_{$phase}.txt
  echo "tran_gate $&tran_gate" >> held_{$phase}.txt
  echo "tran_vout $&tran_vout" >> held_{$phase}.txt
  echo "tran_fb $&tran_fb" >> held_{$phase}.txt
  echo "tran_v1 $&tran_v1" >> held_{$phase}.txt
  echo "tran_g2 $&tran_g2" >> held_{$phase}.txt
  echo "tran_tail $&tran_tail" >> held_{$phase}.txt

  * held operating point
  alterparam hold_v = $&tran_vpump
  alterparam hold_r = 1m
  alterparam top1_hold = $&tran_top1
  alterparam top2_hold = $&tran_top2
  alterparam gate_hold = $&tran_gate
  alterparam vout_hold = $&tran_vout
  alterparam fb_hold = $&tran_fb
  alterparam v1_hold = $&tran_v1
  alterparam g2_hold = $&tran_g2
  alterparam tail_hold = $&tran_tail
  reset
  op
  let op_vpump = v(vpump)
  let op_top1 = v(xdut.xpump.t1)
  let op_top2 = v(xdut.xpump.t2)
  let op_gate = v(xdut.gate)
  let op_vout = v(vout)
  let op_fb = v(xdut.fb)
  let op_v1 = v(xdut.xamp.v1)
  let op_g2 = v(xdut.xamp.g2)
  let op_tail = v(xdut.xamp.tail)
  echo "op_vpump $&op_vpump" >> held_{$phase}.txt
  echo "op_top1 $&op_top1" >> held_{$phase}.txt
  echo "op_top2 $&op_top2" >> held_{$phase}.txt
  echo "op_gate $&op_gate" >> held_{$phase}.txt
  echo "op_vout $&op_vout" >> held_{$phase}.txt
  echo "op_fb $&op_fb" >> held_{$phase}.txt
  echo "op_v1 $&op_v1" >> held_{$phase}.txt
  echo "op_g2 $&op_g2" >> held_{$phase}.txt
  echo "op_tail $&op_tail" >> held_{$phase}.txt

  * small signal
  ac dec 20 1 1g
  set wr_singlescale
  set wr_vecnames
  wrdata held_{$phase}.dat v(vin) v(vout) v(sense)
end
.endc
