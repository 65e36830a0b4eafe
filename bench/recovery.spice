recovery of the armed macro from a large strike
.include $ROOT/bench/harness.spice

* SEQUENCER OUTPUTS
* As in the armed bench, and CLEAR pulses again, 10 ns wide, t_clear after the first strike, as the
* chip's controller clears a flag it has read.
.param q1_fc=1200 q2_fc=30 tr_ps=50 tf_ps=200
.param t_strike=12n t_clear=60n t_second=100n
VPD_SRC    pd_src    0 0
VHOLD_SRC  hold_src  0 0
VFIRE_SRC  fire_src  0 {vdd}
VCLR_SRC   clr_src   0 0
VCLEAR_SRC clear_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 {t_strike+t_clear} 0 {t_strike+t_clear+0.2n} {vdd}
+ {t_strike+t_clear+10n} {vdd} {t_strike+t_clear+10.2n} 0)
VMON vmon 0 {vmon}

* STRIKES
* both double exponentials from the deep n-well into the well, the second t_second after the first
.param t_two={t_strike+t_second}
.param t_stop={t_two+30n}
Istrike1 vmon well exp(0 {q1_fc*1e-15/((tf_ps-tr_ps)*1e-12)} {t_strike} {tr_ps*1e-12} {t_strike} {tf_ps*1e-12})
Istrike2 vmon well exp(0 {q2_fc*1e-15/((tf_ps-tr_ps)*1e-12)} {t_two} {tr_ps*1e-12} {t_two} {tf_ps*1e-12})

.csparam t_strike={t_strike} t_two={t_two} t_stop={t_stop}
.tran 20p {t_stop}
.save v(well) v(flag) v(xdut.iout) v(xdut.vrep) v(vdda)

.control
set num_threads=1
run

let vhalf = v(vdda)[0]/2
let t_settled = t_strike - 5e-9
let t_before = t_two - 1e-9
meas tran well_rest avg v(well) from=$&t_settled to=$&t_strike
meas tran well_before find v(well) at=$&t_before
meas tran node_rest avg v(xdut.iout) from=$&t_settled to=$&t_strike
meas tran node_before find v(xdut.iout) at=$&t_before
meas tran vrep_rest avg v(xdut.vrep) from=$&t_settled to=$&t_strike
meas tran vrep_before find v(xdut.vrep) at=$&t_before
meas tran flag_first max v(flag) from=$&t_strike to=$&t_before
meas tran flag_at_two find v(flag) at=$&t_two
meas tran flag_peak max v(flag) from=$&t_two to=$&t_stop

* How far the well, the comparator's node and the restorer's VREP still are from rest when the
* second strike comes.
let well_left_mv = (well_before - well_rest)*1000
let node_left_mv = (node_before - node_rest)*1000
let vrep_moved_mv = (vrep_before - vrep_rest)*1000
echo "well_left_mv = $&well_left_mv"
echo "node_left_mv = $&node_left_mv"
echo "vrep_moved_mv = $&vrep_moved_mv"

* FLAGS
* flag1: the first strike set the flag. cleared: CLEAR left it low before the second strike. flag2:
* the flag is high at any time from the second strike on, so a flag that CLEAR could not clear counts.
* The latency is printed only when the flag was low at the second strike and rose after it.
let flag1 = 0
if flag_first > vhalf
  let flag1 = 1
end
let cleared = 0
if flag_at_two < vhalf
  let cleared = 1
end
let flag2 = 0
if flag_peak > vhalf
  let flag2 = 1
  if flag_at_two < vhalf
    meas tran t_rise when v(flag)=$&vhalf rise=1 from=$&t_two
    let latency2_ns = (t_rise - t_two)*1e9
    echo "latency2_ns = $&latency2_ns"
  end
end
echo "flag1 = $&flag1"
echo "cleared = $&cleared"
echo "flag2 = $&flag2"
.endc
.end
