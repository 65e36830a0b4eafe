strike waveforms on the armed macro
.include $ROOT/bench/armed.spice

VMON vmon 0 {vmon}

.param q_fc=120

Istrike vmon well exp(0 {q_fc*1e-15/150e-12} 100n 50p 100n 200p)

.tran 20p 125n
.save v(well) v(flag) v(xdut.iout) v(xdut.trip)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
linearize
wrdata waveform.txt v(well) v(xdut.iout) v(xdut.trip) v(flag)
meas tran well_peak max v(well) from=100n to=125n
let well_peak_mv = well_peak*1000
echo "well_peak_mv = $&well_peak_mv"
.endc
.end
