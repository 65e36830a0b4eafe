armed supply current of each block and stage

.include $ROOT/bench/well_load.spice
.include $ROOT/circuits/conveyor.spice

* SUPPLIES
* One source per block or conveyor stage, all at VDDA, so the armed current splits line by line.
VBIAS    vdd_bias    0 {vdd}
VCONTROL vdd_control 0 {vdd}
VBOOSTER vdd_booster 0 {vdd}
VCASCODE vdd_cascode 0 {vdd}
VCMP     vdd_cmp     0 {vdd}
VLATCH   vdd_latch   0 {vdd}
VINJ     vdd_inj     0 {vdd}
VDIG vdig 0 {vdd}
VMON vmon 0 {vmon}

* SEQUENCER OUTPUTS
* the arming order of the power bench, armed from 1.4 us
VPD_SRC    pd_src    0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
VHOLD_SRC  hold_src  0 pwl(0 {vdd} 1.1u {vdd} 1.1002u 0)
VFIRE_SRC  fire_src  0 pwl(0 0 1.3u 0 1.3002u {vdd})
VCLR_SRC   clr_src   0 pwl(0 {vdd} 1.4u {vdd} 1.4002u 0)
VCLEAR_SRC clear_src 0 0
Xpd_drv    pd_src    0 0 vdig vdig pd    sky130_fd_sc_hd__buf_2
Xhold_drv  hold_src  0 0 vdig vdig hold  sky130_fd_sc_hd__buf_2
Xfire_drv  fire_src  0 0 vdig vdig fire  sky130_fd_sc_hd__buf_2
Xclr_drv   clr_src   0 0 vdig vdig clr   sky130_fd_sc_hd__buf_2
Xclear_drv clear_src 0 0 vdig vdig clear sky130_fd_sc_hd__buf_2

* BLOCKS
Xbias     pd iconv icmp bias_ok vdd_bias 0 bias
Xcontrol  iconv vrep pd hold bias_ok well iout vdd_control 0 conveyor_control
Xbooster  well gate iconv pd vdd_booster 0 conveyor_booster
Xcascode  well copy casc iconv pd vdd_cascode 0 conveyor_cascode
Xmirror   well gate casc copy iout 0 conveyor_mirror
Xcmp      iout icmp iconv vrep fire clr pd trip vdd_cmp 0 comparator
Xlatch    trip clr clear pd flag vdd_latch 0 flag_latch
Xinjector fire well vdd_inj 0 injector
Xwell     well vmon well_load
Xflag_rx flag    0 0 vdig vdig flag_rx    sky130_fd_sc_hd__buf_1
Xbias_rx bias_ok 0 0 vdig vdig bias_ok_rx sky130_fd_sc_hd__buf_1

* ESTIMATED WIRE LOADS
Cwell  well  0 10f
Ciconv iconv 0 4f
Cicmp  icmp  0 4f
Ciout  iout  0 3f
Ctrip  trip  0 2f
Cvrep  vrep  0 5f

.tran 1n 2u
.save i(VBIAS) i(VCONTROL) i(VBOOSTER) i(VCASCODE) i(VCMP) i(VLATCH) i(VINJ) v(flag) v(bias_ok) v(vdig)

.control
set num_threads=1
run

meas tran vdda_level avg v(vdig) from=1.6u to=2u
let vhalf = vdda_level/2
meas tran ok_end find v(bias_ok) at=2u
meas tran flag_end find v(flag) at=2u
meas tran bias avg i(VBIAS) from=1.6u to=2u
meas tran control avg i(VCONTROL) from=1.6u to=2u
meas tran booster avg i(VBOOSTER) from=1.6u to=2u
meas tran cascode avg i(VCASCODE) from=1.6u to=2u
meas tran cmp avg i(VCMP) from=1.6u to=2u
meas tran latch avg i(VLATCH) from=1.6u to=2u
meas tran inj avg i(VINJ) from=1.6u to=2u

* the split only stands if the macro armed with the flag clear
if ok_end > vhalf
  if flag_end < vhalf
    let bias_ua = -bias*1e6
    let control_ua = -control*1e6
    let booster_ua = -booster*1e6
    let cascode_ua = -cascode*1e6
    let comparator_ua = -cmp*1e6
    let latch_ua = -latch*1e6
    let injector_ua = -inj*1e6
    let total_ua = bias_ua + control_ua + booster_ua + cascode_ua + comparator_ua + latch_ua + injector_ua
    echo "bias_ua = $&bias_ua"
    echo "control_ua = $&control_ua"
    echo "booster_ua = $&booster_ua"
    echo "cascode_ua = $&cascode_ua"
    echo "comparator_ua = $&comparator_ua"
    echo "latch_ua = $&latch_ua"
    echo "injector_ua = $&injector_ua"
    echo "total_ua = $&total_ua"
  end
end
.endc
.end
