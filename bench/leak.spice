well leakage on the armed macro
.include $ROOT/bench/armed.spice

VMON vmon 0 {vmon}

* LEAKAGE
* 2 uA step from the deep n-well, 1 ns edge, held 2 us
Ileak vmon well pwl(0 0 100n 0 101n 2u 2101n 2u)

.tran 1n 2150n
.save v(well) v(flag) v(xdut.iout) v(vdda)

.control
set num_threads=1
run

let vhalf = v(vdda)[0]/2
meas tran flag_peak max v(flag) from=30n to=2150n
meas tran node_rest avg v(xdut.iout) from=80n to=100n
meas tran node_min min v(xdut.iout) from=100n to=2150n
meas tran well_rest avg v(well) from=80n to=100n
meas tran well_leak avg v(well) from=2000n to=2100n

let flagged = 0
if flag_peak > vhalf
  let flagged = 1
end
let node_drop_mv = (node_rest - node_min)*1000
let well_shift_mv = (well_leak - well_rest)*1000
echo "flag = $&flagged"
echo "node_drop_mv = $&node_drop_mv"
echo "well_shift_mv = $&well_shift_mv"
.endc
.end
