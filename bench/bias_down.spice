well switch with the bias down and PD and HOLD low
.include $ROOT/bench/well_load.spice

VDDA vdda 0 {vdd}
VDIG vdig 0 {vdd}
VMON vmon 0 {vmon}

* BIAS THAT NEVER STARTS
* The bias block is held in power-down on its own PD, so ICONV carries no current and there is no sink.
VPD_BIAS pd_bias 0 {vdd}
Xbias pd_bias iconv icmp bias_ok_core vdda 0 bias

* CONVEYOR
* PD and HOLD stay low. BIAS_OK comes through a kit buffer, low until 2 us and high after, when the
* switch opens on a well that has no sink. VREP sits on ICONV, the restorer's zero correction, and with
* no bias current the replica's limiter carries nothing whatever VREP does.
VPD_SRC pd_src 0 0
VHOLD_SRC hold_src 0 0
VBIAS_SRC bias_src 0 pwl(0 0 2u 0 2.0002u {vdd})
Xpd_drv pd_src 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2
Xhold_drv hold_src 0 0 vdig vdig hold sky130_fd_sc_hd__buf_2
Xbias_drv bias_src 0 0 vdig vdig bias_ok sky130_fd_sc_hd__buf_2
Xconveyor well iout iconv iconv pd hold bias_ok vdda 0 conveyor
Vout iout 0 {vdd-0.4}

* WELL AND LEAKAGE
Xwell well vmon well_load
Ileak vmon well 2u

.tran 2n 3u
.save v(well) v(bias_ok) v(vdda)

.control
set num_threads=1
run

let vhalf = v(vdda)[0]/2
meas tran bias_ok_closed max v(bias_ok) from=0.5u to=2u
meas tran bias_ok_open min v(bias_ok) from=2.1u to=3u
meas tran well_closed max v(well) from=0.5u to=2u
meas tran well_open max v(well) from=2u to=3u

* each figure only stands if BIAS_OK held its level over the window
if bias_ok_closed < vhalf
  let well_closed_mv = well_closed*1000
  echo "well_closed_mv = $&well_closed_mv"
end
if bias_ok_open > vhalf
  let well_open_mv = well_open*1000
  echo "well_open_mv = $&well_open_mv"
end
.endc
.end
