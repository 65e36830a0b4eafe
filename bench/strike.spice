strike on the armed macro
.include $ROOT/bench/armed.spice

.param q_fc=120 tr_ps=50 tf_ps=200
.param t_strike=100n

* STRIKE
* double exponential from the deep n-well into the well
Istrike vmon well exp(0 {q_fc*1e-15/((tf_ps-tr_ps)*1e-12)} {t_strike} {tr_ps*1e-12} {t_strike} {tf_ps*1e-12})

.tran 20p 130n
.save v(well) v(flag) v(xdut.iout) i(VMON) v(vdda)

.control
set num_threads=1
run

let vhalf = v(vdda)[0]/2
let t0 = 100e-9
meas tran well_rest avg v(well) from=80n to=100n
meas tran well_peak max v(well) from=100n to=130n
meas tran flag_peak max v(flag) from=30n to=130n
meas tran node_min min v(xdut.iout) from=100n to=130n
meas tran node_rest avg v(xdut.iout) from=80n to=100n

let well_rest_mv = well_rest*1000
let well_rise_mv = (well_peak - well_rest)*1000
let node_drop_mv = (node_rest - node_min)*1000
echo "well_rest_mv = $&well_rest_mv"
echo "well_rise_mv = $&well_rise_mv"
echo "node_drop_mv = $&node_drop_mv"

* flag and its latency
* The window opens after the clear, so a flag raised before the strike counts too and gives a negative
* latency. With no flag there is no latency to print.
let flagged = 0
if flag_peak > vhalf
  let flagged = 1
  meas tran t_flag when v(flag)=$&vhalf rise=1 from=30n
  let latency_ns = (t_flag - t0)*1e9
  echo "latency_ns = $&latency_ns"
end
echo "flag = $&flagged"
.endc
.end
