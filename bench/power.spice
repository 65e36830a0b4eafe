supply current in power-down and armed
.include $ROOT/bench/harness.spice

VMON vmon 0 {vmon}

* SEQUENCER OUTPUTS
* power-down until 1 us, then the arming order with the plate raised at 1.3 us
VPD_SRC    pd_src    0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
VHOLD_SRC  hold_src  0 pwl(0 {vdd} 1.1u {vdd} 1.1002u 0)
VFIRE_SRC  fire_src  0 pwl(0 0 1.3u 0 1.3002u {vdd})
VCLR_SRC   clr_src   0 pwl(0 {vdd} 1.4u {vdd} 1.4002u 0)
VCLEAR_SRC clear_src 0 0

.tran 1n 2u
.save i(VDDA) v(flag) v(bias_ok) v(well) v(vdda)

.control
set num_threads=1
run

let vhalf = v(vdda)[0]/2
meas tran idd_pd avg i(VDDA) from=0.5u to=1u
meas tran idd_active avg i(VDDA) from=1.6u to=2u
meas tran well_pd avg v(well) from=0.5u to=1u
meas tran bias_ok_end find v(bias_ok) at=2u
meas tran flag_end find v(flag) at=2u

* the armed figure only stands if the bias came up and the flag is clear
let armed = 0
if bias_ok_end > vhalf
  if flag_end < vhalf
    let armed = 1
  end
end
let idd_pd_ua = -idd_pd*1e6
let idd_active_ua = -idd_active*1e6
let well_pd_mv = well_pd*1000
echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_active_ua = $&idd_active_ua"
echo "well_pd_mv = $&well_pd_mv"
echo "armed = $&armed"
.endc
.end
