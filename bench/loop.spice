conveyor loop gain, input loop and output cascode loop
.include $ROOT/bench/well_load.spice

.param ileak_ua=0

VDDA vdda 0 {vdd}
VMON vmon 0 {vmon}
VPD pd 0 0
VHOLD hold 0 0

* INPUT LOOP
* Tian probe in the wire from the booster output to the sink and copy gates
Xbias_in pd iconv_in icmp_in bias_ok_in vdda 0 bias
Xcontrol_in iconv_in pd hold well_in iout_in vdda 0 conveyor_control
Xbooster_in well_in gate_drive iconv_in pd vdda 0 conveyor_booster
Vprobe_in gate_load gate_drive dc 0 ac 1
Iprobe_in 0 gate_drive dc 0 ac 0
Xcascode_in well_in copy_in casc_in iconv_in pd vdda 0 conveyor_cascode
Xmirror_in well_in gate_load casc_in copy_in iout_in 0 conveyor_mirror
Xcomparator_in iout_in icmp_in pd trip_in vdda 0 comparator
Xwell_in well_in vmon well_load
Ileak_in vmon well_in {ileak_ua*1u}

* OUTPUT CASCODE LOOP
* Tian probe in the wire from the cascode amplifier to the cascode gate
Xbias_out pd iconv_out icmp_out bias_ok_out vdda 0 bias
Xcontrol_out iconv_out pd hold well_out iout_out vdda 0 conveyor_control
Xbooster_out well_out gate_out iconv_out pd vdda 0 conveyor_booster
Xcascode_out well_out copy_out casc_drive iconv_out pd vdda 0 conveyor_cascode
Vprobe_out casc_load casc_drive dc 0 ac 1
Iprobe_out 0 casc_drive dc 0 ac 0
Xmirror_out well_out gate_out casc_load copy_out iout_out 0 conveyor_mirror
Xcomparator_out iout_out icmp_out pd trip_out vdda 0 comparator
Xwell_out well_out vmon well_load
Ileak_out vmon well_out {ileak_ua*1u}

* CLOSED LOOP
* the whole block, for the rest point that both broken loops must reproduce
Xbias_ref pd iconv_ref icmp_ref bias_ok_ref vdda 0 bias
Xconveyor_ref well_ref iout_ref iconv_ref pd hold vdda 0 conveyor
Xcomparator_ref iout_ref icmp_ref pd trip_ref vdda 0 comparator
Xwell_ref well_ref vmon well_load
Ileak_ref vmon well_ref {ileak_ua*1u}

.control
set num_threads=1
save gate_drive casc_drive well_in well_out well_ref iout_out Vprobe_in#branch Vprobe_out#branch

op
let well_rest_mv = v(well_ref)*1000
let well_split_mv = (v(well_in) - v(well_ref))*1000
echo "well_rest_mv = $&well_rest_mv"
echo "well_split_mv = $&well_split_mv"

* voltage injection, then current injection
ac dec 40 10k 10g
alter Vprobe_in acmag=0
alter Vprobe_out acmag=0
alter Iprobe_in acmag=1
alter Iprobe_out acmag=1
ac dec 40 10k 10g

* LOOP GAIN
let v_in = ac1.v(gate_drive)
let i_in = ac2.i(Vprobe_in)
let tv_in = -v_in/(v_in+1)
let ti_in = -(1+i_in)/i_in
let gain_in = (tv_in*ti_in-1)/(tv_in+ti_in+2)
let v_out = ac1.v(casc_drive)
let i_out = ac2.i(Vprobe_out)
let tv_out = -v_out/(v_out+1)
let ti_out = -(1+i_out)/i_out
let gain_out = (tv_out*ti_out-1)/(tv_out+ti_out+2)
setplot ac2
let mag_in = db(gain_in)
let phase_in = 180/pi*cph(gain_in)
let mag_out = db(gain_out)
let phase_out = 180/pi*cph(gain_out)

* PHASE MARGINS
* A loop that never crosses 0 dB gets a failing margin and zero crossover.
let pm_deg = -180
let ugf_mhz = 0
if (mag_in[0] > 0) & (vecmin(mag_in) < 0)
  meas ac f_in when mag_in=0 fall=1
  meas ac ph_in find phase_in when mag_in=0 fall=1
  let pm_deg = 180 + ph_in
  let ugf_mhz = f_in/1e6
end
let pm_cascode_deg = -180
if (mag_out[0] > 0) & (vecmin(mag_out) < 0)
  meas ac f_out when mag_out=0 fall=1
  meas ac ph_out find phase_out when mag_out=0 fall=1
  let pm_cascode_deg = 180 + ph_out
  let ugf_cascode_mhz = f_out/1e6
  echo "ugf_cascode_mhz = $&ugf_cascode_mhz"
end
let dc_gain_db = mag_in[0]
let dc_gain_cascode_db = mag_out[0]
echo "dc_gain_db = $&dc_gain_db"
echo "dc_gain_cascode_db = $&dc_gain_cascode_db"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_cascode_deg = $&pm_cascode_deg"
wrdata loop_gain.txt mag_in phase_in mag_out phase_out
.endc
.end
