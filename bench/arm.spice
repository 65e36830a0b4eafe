arming after power-down with the sequencer co-simulated
.include $ROOT/bench/harness.spice

.param t_release=100n
.param q_late=120f tr_late=50p tf_late=200p
.param ileak_ua=0 lstep_ua=0
* A run with a leakage step goes on 300 ns longer, so that the restorer's slow tracking is watched.
.param t_end={abs(lstep_ua) > 0 ? 1000n : 700n}

VMON vmon 0 {vmon}

* STANDING LEAKAGE
* from time zero, while the switch holds the well in power-down
Ileak vmon well {ileak_ua*1u}

* CLOCK AND RESETS
* 50 MHz with 100 ps edges, buffered by kit cells like the chip's clock tree
VCLK_SRC clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Xclk_drv clk_src 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_2
VRST_SRC rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
Xrst_drv rst_src 0 0 vdig vdig rst_n sky130_fd_sc_hd__buf_2
VPD_SRC  pd_src  0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
VCLEAR_SRC clear_src 0 0

* SEQUENCER
* one threshold for each bridge, since a band lets Icarus see 0 to x to 1 as two edges
.model to_bit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_volt dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1f)
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1p
Ato_bit [clk rst_n pd bias_ok_rx flag_rx] [d_clk d_rst_n d_pd d_bias_ok d_flag] to_bit
Aseq [d_clk d_rst_n d_pd d_bias_ok d_flag] [d_hold d_fire d_clr d_ready d_fail] rtl
Ato_volt [d_hold d_fire d_clr d_ready d_fail] [hold_src fire_src clr_src ready fail] to_volt

* LATE STRIKE
* q_late at tr_late/tf_late, one clock after READY. Two poles turn the delayed READY step into the double
* exponential's integral, and the strike current is its slope. The go bridge reads an unknown as 0 so
* no strike can start before the sequencer leaves reset.
.model strike_delay d_buffer(rise_delay=20n fall_delay=1n input_load=1e-15)
.model go_volt dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1p t_fall=1p)
Adelay d_ready d_go strike_delay
Ago [d_go] [go] go_volt
Rrise go rise_out 1k
Crise rise_out 0 {tr_late/1k}
Erise rise_copy 0 rise_out 0 1
Rfall rise_copy fall_out 1k
Cfall fall_out 0 {tf_late/1k}
Bstrike vmon well i = {q_late/tf_late}*(v(rise_copy) - v(fall_out))

* LEAKAGE STEP
* lstep_ua more well leakage with a 1 ns edge, 20 ns after READY, through the same kind of delay
.model lstep_delay d_buffer(rise_delay=20n fall_delay=1n input_load=1e-15)
.model lstep_volt dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n)
Alstep_delay d_ready d_lstep lstep_delay
Alstep [d_lstep] [lstep_go] lstep_volt
Blstep vmon well i = {lstep_ua*1u}*v(lstep_go)

.csparam t_end={t_end} lstep_ua={lstep_ua}
* Steps of up to 200 ps put the late strike's latency within 5 ps of steps of 20 ps at ss_hot, in a fifth of
* the time.
.tran 200p {t_end}
.save v(well) v(flag) v(fire) v(ready) v(fail) v(pd_src) v(bias_ok) v(vdda) v(xdut.iout) v(go) i(VMON)
+ v(hold) v(clr) v(lstep_go) v(xdut.vrep) v(xdut.iconv)

.control
set num_threads=1
run

let vhalf = v(vdda)[0]/2
meas tran ready_peak max v(ready)
meas tran fail_peak max v(fail)
meas tran fire_peak max v(fire)

* FIRST RUN, ARMING
let got_ready = 0
if ready_peak > vhalf
  let got_ready = 1
  meas tran t_release when v(pd_src)=$&vhalf fall=1
  meas tran t_ready when v(ready)=$&vhalf rise=1
  let t_ready_ns = (t_ready - t_release)*1e9
  echo "t_ready_ns = $&t_ready_ns"
end
let got_fail = 0
if fail_peak > vhalf
  let got_fail = 1
end
echo "ready = $&got_ready"
echo "fail = $&got_fail"

* plate step seen on the well
if fire_peak > vhalf
  meas tran t_fire when v(fire)=$&vhalf rise=1
  let t_before = t_fire - 1e-9
  let t_after = t_fire + 3e-9
  meas tran well_before find v(well) at=$&t_before
  meas tran well_after max v(well) from=$&t_fire to=$&t_after
  let well_step_mv = (well_after - well_before)*1000
  echo "well_step_mv = $&well_step_mv"

  * restorer's VREP against zero correction, just before the test charge
  let t_reset = t_fire - 2e-9
  meas tran vrep_reset find v(xdut.vrep) at=$&t_reset
  meas tran iconv_reset find v(xdut.iconv) at=$&t_reset
  let vrep_fire_mv = (vrep_reset - iconv_reset)*1000
  echo "vrep_fire_mv = $&vrep_fire_mv"
end

* LATE STRIKE
meas tran go_peak max v(go)
if go_peak > 0.5
  meas tran t_hit when v(go)=0.5 rise=1
  let t_end = t_hit + 30e-9
  meas tran flag_pre max v(flag) from=$&t_ready to=$&t_hit
  meas tran flag_post max v(flag) from=$&t_hit to=$&t_end
  meas tran node_pre find v(xdut.iout) at=$&t_hit
  meas tran node_low min v(xdut.iout) from=$&t_hit to=$&t_end
  let flag_late = 0
  if flag_pre < vhalf
    if flag_post > vhalf
      let flag_late = 1
      meas tran t_late_flag when v(flag)=$&vhalf rise=1 from=$&t_hit
      let late_latency_ns = (t_late_flag - t_hit)*1e9
      echo "late_latency_ns = $&late_latency_ns"
    end
  end
  * flag_armed counts a flag at any time from READY to 30 ns after the strike, for the quiet rows
  let flag_armed = 0
  if flag_pre > vhalf
    let flag_armed = 1
  end
  if flag_post > vhalf
    let flag_armed = 1
  end
  echo "flag_armed = $&flag_armed"
  let late_node_drop_mv = (node_pre - node_low)*1000
  let late_after_ns = (t_hit - t_ready)*1e9
  echo "flag_late = $&flag_late"
  echo "late_node_drop_mv = $&late_node_drop_mv"
  echo "late_after_ns = $&late_after_ns"
end

* LEAKAGE STEP AFTER READY
* flag_lstep is 1 when the flag is high at any time from the step to the end of the run.
meas tran lstep_peak max v(lstep_go)
if abs(lstep_ua) > 0 and lstep_peak > 0.5
  meas tran t_lhit when v(lstep_go)=0.5 rise=1
  meas tran flag_lpost max v(flag) from=$&t_lhit to=$&t_end
  let flag_lstep = 0
  if flag_lpost > vhalf
    let flag_lstep = 1
  end
  let lstep_after_ns = (t_lhit - t_ready)*1e9
  let lstep_watch_ns = (t_end - t_lhit)*1e9
  echo "flag_lstep = $&flag_lstep"
  echo "lstep_after_ns = $&lstep_after_ns"
  echo "lstep_watch_ns = $&lstep_watch_ns"
end

* WAVEFORMS FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata arm.txt v(pd_src) v(bias_ok) v(hold) v(clr) v(fire) v(flag) v(ready) v(fail) v(well)
.endc
.end
