strike on the armed macro
.include $ROOT/bench/armed.spice

.param q_fc=120 tr_ps=50 tf_ps=200
.param ileak_ua=0 vstep_mv=0 vdip_ns=0 vlead_ns=3 lstep_ua=0 llead_ns=50
* The operating point starts the macro at rest with CLEAR high, and CLEAR ends at 2.2 ns. Well and node then
* hold their operating-point values to the fifth digit, so 12 ns before the strike is enough.
* A leakage step comes llead_ns before the strike, which then waits that much longer.
.param t_strike={abs(lstep_ua) > 0 ? 12n + llead_ns*1n : 12n}

* DEEP N-WELL
* VMON steps by vstep_mv vlead_ns before the strike, 1 ns edges. With vdip_ns above 0 it returns that
* long after the step began. The run ends 30 ns after the last edge, plus 0.5 ns per millivolt of fall,
* because I_S alone refills the well after a fall, at 2 mV/ns or more.
.param t_step={t_strike-vlead_ns*1n}
.param t_back={vdip_ns > 0 ? t_step+vdip_ns*1n : 1}
.param t_lstep={abs(lstep_ua) > 0 ? t_strike - llead_ns*1n : t_strike}
.param t_quiet={min(abs(vstep_mv) > 0 ? min(t_strike, t_step) : t_strike, t_lstep)}
.param t_stop={max(t_strike+30n, (vdip_ns > 0 ? t_back : t_step) + 31n + max(0, -vstep_mv)*0.5n)}
VMON vmon 0 pwl(0 {vmon} {t_step} {vmon} {t_step+1n} {vmon+vstep_mv*1m}
+ {t_back} {vmon+vstep_mv*1m} {t_back+1n} {vmon})

* STANDING LEAKAGE AND LEAKAGE STEP
* The standing part is there from time zero, so it is in the operating point. The step rises in 1 ns.
Ileak vmon well {ileak_ua*1u}
Ilstep vmon well pwl(0 0 {t_lstep} 0 {t_lstep+1n} {lstep_ua*1u})

* STRIKE
* double exponential from the deep n-well into the well
Istrike vmon well exp(0 {q_fc*1e-15/((tf_ps-tr_ps)*1e-12)} {t_strike} {tr_ps*1e-12} {t_strike} {tf_ps*1e-12})

.csparam t_strike={t_strike} t_quiet={t_quiet} t_stop={t_stop}
* Steps of up to 50 ps put the flag 12 to 19 ps later than steps of 20 ps, and the node's dip at 30 fC 1.3 mV
* shallower, in about 60% of the time (five corners, extracted core).
.tran 20p {t_stop} 0 50p
.save v(well) v(flag) v(xdut.iout) i(VMON) v(vdda)

.control
set num_threads=1
run

* Rest figures are taken in the 5 ns before the first VMON edge or the strike, whichever is earlier, and
* the flag is watched from the start of that window.
let vhalf = v(vdda)[0]/2
let t_rest = t_quiet - 5e-9
meas tran well_rest avg v(well) from=$&t_rest to=$&t_quiet
meas tran well_peak max v(well) from=$&t_quiet to=$&t_stop
meas tran flag_start find v(flag) at=$&t_rest
meas tran flag_peak max v(flag) from=$&t_rest to=$&t_stop
meas tran node_min min v(xdut.iout) from=$&t_quiet to=$&t_stop
meas tran node_rest avg v(xdut.iout) from=$&t_rest to=$&t_quiet

let well_rest_mv = well_rest*1000
let well_rise_mv = (well_peak - well_rest)*1000
let node_drop_mv = (node_rest - node_min)*1000
echo "well_rest_mv = $&well_rest_mv"
echo "well_rise_mv = $&well_rise_mv"
echo "node_drop_mv = $&node_drop_mv"

* FLAG AND LATENCY
* Latency counts from the strike onset and is printed only for a flag that was low at the start of the
* rest window and rose after the onset. A flag raised before the strike (by VMON, leakage or its step)
* prints flag_early = 1 and no latency, so the latency rows find no figure and fail.
let flagged = 0
let early = 0
if flag_peak > vhalf
  let flagged = 1
  let early = 1
  if flag_start < vhalf
    meas tran t_rise when v(flag)=$&vhalf rise=1 from=$&t_rest
    if t_rise >= t_strike
      let early = 0
      let latency_ns = (t_rise - t_strike)*1e9
      echo "latency_ns = $&latency_ns"
    end
  end
end
echo "flag = $&flagged"
echo "flag_early = $&early"
.endc
.end
