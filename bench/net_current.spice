conveyor current into a held IOUT
.include $ROOT/bench/well_load.spice

.param q_fc=60 tr_ps=50 tf_ps=200
.param t_strike=35n t_window=100n
* The operating point joins the conveyor to the comparator and finds the rest level. The transient then holds
* the conveyor's IOUT at that level with VHOLD and leaves the comparator's node to itself. VREP is held the
* same way at its operating-point level, because the restorer, cut off from the conveyor's current, would
* otherwise move the replica during the run.
.param v_hold={vdd-0.4} v_hold_vrep={vdd-0.8} r_link=1m r_hold=1T

* MACRO WITH IOUT HELD
* As circuits/kapwell.spice, with the conveyor's IOUT and VREP on nodes of their own.
.subckt kapwell_held WELL PD HOLD FIRE CLR CLEAR FLAG BIAS_OK VDDA VSSA IOUT_HELD VREP_HELD
Xbias       PD ICONV ICMP BIAS_OK VDDA VSSA bias
Xconveyor   WELL IOUT_CONVEYOR ICONV VREP_CONVEYOR PD HOLD BIAS_OK VDDA VSSA conveyor
Xcomparator IOUT ICMP ICONV VREP FIRE CLR PD TRIP VDDA VSSA comparator
Xlatch      TRIP CLR CLEAR PD FLAG VDDA VSSA flag_latch
Xinjector   FIRE WELL VDDA VSSA injector
Rlink IOUT_CONVEYOR IOUT {r_link}
Rhold IOUT_CONVEYOR IOUT_HELD {r_hold}
Rlink_vrep VREP_CONVEYOR VREP {r_link}
Rhold_vrep VREP_CONVEYOR VREP_HELD {r_hold}
Cwire_well  WELL  VSSA 10f
Cwire_iconv ICONV VSSA 4f
Cwire_icmp  ICMP  VSSA 4f
Cwire_iout  IOUT  VSSA 3f
Cwire_trip  TRIP  VSSA 2f
Cwire_vrep  VREP  VSSA 5f
.ends kapwell_held

* SUPPLIES AND DRIVERS
* as in bench/harness.spice
VDDA vdda 0 {vdd}
VDIG vdig 0 {vdd}
VMON vmon 0 {vmon}
Xpd_drv    pd_src    0 0 vdig vdig pd    sky130_fd_sc_hd__buf_2
Xhold_drv  hold_src  0 0 vdig vdig hold  sky130_fd_sc_hd__buf_2
Xfire_drv  fire_src  0 0 vdig vdig fire  sky130_fd_sc_hd__buf_2
Xclr_drv   clr_src   0 0 vdig vdig clr   sky130_fd_sc_hd__buf_2
Xclear_drv clear_src 0 0 vdig vdig clear sky130_fd_sc_hd__buf_2

* MACRO, WELL AND HELD NODES
Xdut  well pd hold fire clr clear flag bias_ok vdda 0 iout_held vrep_held kapwell_held
Xwell well vmon well_load
VHOLD iout_held 0 {v_hold}
VHOLD_VREP vrep_held 0 {v_hold_vrep}

* OUTPUT LOADS
Xflag_rx flag    0 0 vdig vdig flag_rx    sky130_fd_sc_hd__buf_1
Xbias_rx bias_ok 0 0 vdig vdig bias_ok_rx sky130_fd_sc_hd__buf_1
Cflag_route flag    0 20f
Cbias_route bias_ok 0 20f

* SEQUENCER OUTPUTS
* As in bench/armed.spice, CLEAR clears the latch and CLR stays low, so the operating point holds the
* restorer's slow-tracking balance.
VPD_SRC    pd_src    0 0
VHOLD_SRC  hold_src  0 0
VFIRE_SRC  fire_src  0 {vdd}
VCLR_SRC   clr_src   0 0
VCLEAR_SRC clear_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)

* STRIKE
Istrike vmon well exp(0 {q_fc*1e-15/((tf_ps-tr_ps)*1e-12)} {t_strike} {tr_ps*1e-12} {t_strike} {tf_ps*1e-12})

.csparam t_strike={t_strike} t_stop={t_strike+t_window} q_charge={q_fc*1e-15}
.save v(xdut.iout) v(xdut.vrep) v(well) v(iout_held) v(vrep_held) i(VHOLD)

.control
set num_threads=1

* REST LEVELS
* kept as control variables, since the transient's plot does not see the operating point's vectors
op
set rest_level = -1
set vrep_level = -1
if length(v(xdut.iout)) > 0
  let v_iout = v(xdut.iout)
  let v_vrep = v(xdut.vrep)
  set rest_level = $&v_iout
  set vrep_level = $&v_vrep
end

* HELD RUN
* i(VHOLD) is the current that the conveyor drives into the held node. A meas that finds nothing keeps the value
* set before it, which the tests below refuse.
if $rest_level > 0
  alterparam v_hold = $rest_level
  alterparam v_hold_vrep = $vrep_level
  alterparam r_link = 1T
  alterparam r_hold = 1m
  reset
  tran 20p $&t_stop

  let v_rest = $rest_level
  let vrep_rest = $vrep_level
  let t_rest = t_strike - 20e-9
  let well_rest = 1
  let well_peak = 0
  let i_dc = 1
  let q_total = 1
  let v_held = 0
  let v_held_vrep = 0
  meas tran well_rest avg v(well) from=$&t_rest to=$&t_strike
  meas tran well_peak max v(well) from=$&t_strike to=$&t_stop
  meas tran i_dc avg i(VHOLD) from=$&t_rest to=$&t_strike
  meas tran q_total integ i(VHOLD) from=$&t_strike to=$&t_stop
  meas tran v_held avg v(iout_held) from=$&t_rest to=$&t_stop
  meas tran v_held_vrep avg v(vrep_held) from=$&t_rest to=$&t_stop

  * A 60 fC strike lifts the well by about 25 mV, both nodes must sit at their rest levels, and a current of
  * an ampere or a charge of a coulomb is a meas that found nothing.
  let well_rise_mv = (well_peak - well_rest)*1000
  let held_error_mv = abs(v_held - v_rest)*1000
  let vrep_error_mv = abs(v_held_vrep - vrep_rest)*1000
  if well_rise_mv > 5
    if held_error_mv < 1 and vrep_error_mv < 1
      if abs(i_dc) < 1e-3
        if abs(q_total) < 1e-9
          let q_copied = -(q_total - i_dc*(t_stop - t_strike))
          let i_dc_ua = i_dc*1e6
          let q_gain = q_copied/q_charge
          echo "v_rest = $&v_rest"
          echo "well_rise_mv = $&well_rise_mv"
          echo "i_dc_ua = $&i_dc_ua"
          echo "q_gain = $&q_gain"
        end
      end
    end
  end
end
.endc
.end
