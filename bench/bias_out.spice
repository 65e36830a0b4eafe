bias output currents into their next stages' diodes

* BIAS AND ITS LOADS
* The loads are the conveyor's and the comparator's reference diodes, with their power-down switches.
VDDA vdda 0 {vdd}
VPD_SRC pd_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
RPD pd_src pd 1k
Xbias pd iconv icmp bias_ok vdda 0 bias

VICONV vdda conv_src 0
XCONV1 iconv iconv conv_src vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCONV2 iconv iconv conv_src vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCONV_OFF iconv vdda vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VICMP vdda cmp_src 0
XCMP1 icmp icmp cmp_src vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCMP2 icmp icmp cmp_src vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCMP_OFF icmp vdda vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ROUTES AND RECEIVER
Ciconv iconv 0 8f
Cicmp icmp 0 8f
Xok_rx bias_ok 0 0 vdda vdda ok_rx sky130_fd_sc_hd__buf_1

.tran 0.5n 1.5u
.save v(pd) v(bias_ok) i(VICONV) i(VICMP)

.control
set num_threads=1
run

let vhalf = vecmax(v(pd))/2
let iconv = i(VICONV)
let icmp = i(VICMP)
meas tran iconv_end avg iconv from=1.3u to=1.5u
meas tran icmp_end avg icmp from=1.3u to=1.5u
meas tran iconv_peak max iconv from=100n to=1.5u
meas tran ok_end find v(bias_ok) at=1.5u

* SETTLING
* time from PD release until ICONV stays within 5% of its final value
let band = 0.05*iconv_end
let t_settle_ns = 1500
let late = iconv - iconv_end
let lateness = abs(late)
let index = length(lateness) - 1
while index > 0
  if lateness[index] > band
    let t_settle_ns = time[index]*1e9 - 100
    break
  end
  let index = index - 1
end

* the figures only stand if BIAS_OK is up at the end
let iconv_ua = 0
let icmp_ua = 0
let overshoot = 0
if ok_end > vhalf
  let iconv_ua = iconv_end*1e6
  let icmp_ua = icmp_end*1e6
  let overshoot = iconv_peak/iconv_end
end
echo "iconv_ua = $&iconv_ua"
echo "icmp_ua = $&icmp_ua"
echo "overshoot = $&overshoot"
echo "t_settle_ns = $&t_settle_ns"
.endc
.end
