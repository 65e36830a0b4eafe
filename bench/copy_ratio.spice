conveyor copy ratio against well voltage

VDDA vdda 0 {vdd}
VPD pd 0 0
VHOLD hold 0 0
VBIAS_OK bias_ok 0 {vdd}
Iref iconv 0 2u

* REFERENCE, STANDING CURRENT AND REPLICA
* I_S and its replica are parked on their own sources, so the currents below are the sink and copy alone.
Xcontrol iconv iconv pd hold bias_ok standing replica vdda 0 conveyor_control
Vstanding standing 0 0.1
Vreplica replica 0 {vdd-0.4}

* SINK, COPY AND CASCODE LOOP
Vwell well 0 0.06
Xcascode well copy casc iconv pd vdda 0 conveyor_cascode
Xmirror well gate casc copy iout 0 conveyor_mirror
Vout iout 0 {vdd-0.2}

* WHOLE BLOCK AT ITS OWN REST POINT
* IOUT carries the copy less the replica, which is the rest error the comparator sees. VREP sits on
* ICONV, the restorer's zero correction, so the error is the one the restorer must take out.
Iref_block iconv_block 0 2u
Xconveyor well_block iout_block iconv_block iconv_block pd hold bias_ok vdda 0 conveyor
Vout_block iout_block 0 {vdd-0.4}

* GATE SERVO
* Sets the sink gate so the sink carries I_S at each well voltage.
Bgate gate 0 V = 0.7 - 1e7*(-i(Vwell) - i(Vstanding))

.control
set num_threads=1
save all
dc Vwell 0.04 0.16 0.04
let sink = -i(Vwell)
let copy_current = -i(Vout)
let ratio = copy_current/sink
let ratio_40 = ratio[0]
let ratio_80 = ratio[1]
let ratio_120 = ratio[2]
let ratio_160 = ratio[3]
let ratio_spread_pct = 100*(vecmax(ratio) - vecmin(ratio))/mean(ratio)
let sink_ua = sink[1]*1e6
let copy_drain_error_mv = (v(copy)[1] - v(well)[1])*1000
echo "sink_ua = $&sink_ua"
let rest_error_pct = 100*i(Vout_block)[0]/i(Vstanding)[0]
let well_block_mv = v(well_block)[0]*1000
echo "well_block_mv = $&well_block_mv"
echo "rest_error_pct = $&rest_error_pct"
echo "copy_drain_error_mv = $&copy_drain_error_mv"
echo "ratio_40 = $&ratio_40"
echo "ratio_80 = $&ratio_80"
echo "ratio_120 = $&ratio_120"
echo "ratio_160 = $&ratio_160"
echo "ratio_spread_pct = $&ratio_spread_pct"
.endc
.end
