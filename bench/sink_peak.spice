peak sink current during a 120 fC strike
.include $ROOT/bench/armed.spice

VMON vmon 0 {vmon}

Istrike vmon well exp(0 {120e-15/150e-12} 100n 50p 100n 200p)

.tran 20p 130n
.save v(well) @m.xdut.xconveyor.xmirror.xsink.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
run
let sink = @m.xdut.xconveyor.xmirror.xsink.msky130_fd_pr__nfet_01v8[id]
meas tran sink_rest avg sink from=80n to=100n
meas tran sink_peak max sink from=100n to=130n
let sink_rest_ua = sink_rest*1e6
let sink_peak_ua = sink_peak*1e6
let standing_extra_ua = (sink_peak - sink_rest)*1e6
echo "sink_rest_ua = $&sink_rest_ua"
echo "sink_peak_ua = $&sink_peak_ua"
echo "standing_extra_ua = $&standing_extra_ua"
.endc
.end
