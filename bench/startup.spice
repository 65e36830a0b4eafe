bias start-up on power-down release and on a slow supply ramp

* COPY 1, POWER-DOWN RELEASE AT 100 NS
VSUP1 sup1 0 {vdd}
VBLK1 sup1 vdda1 0
VPD1 pd1_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
RPD1 pd1_src pd1 1k
X1 pd1 iconv1 icmp1 ok1 vdda1 0 bias
VICONV1 sup1 conv1_src 0
XLC1 iconv1 iconv1 conv1_src sup1 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VICMP1 sup1 cmp1_src 0
XLM1 icmp1 icmp1 cmp1_src sup1 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
COK1 ok1 0 12f

* COPY 2, SUPPLY RAMP WITH POWER-DOWN LOW
VSUP2 sup2 0 pwl(0 0 10u {vdd})
VPD2 pd2_src 0 0
RPD2 pd2_src pd2 1k
X2 pd2 iconv2 icmp2 ok2 sup2 0 bias
VICONV2 sup2 conv2_src 0
XLC2 iconv2 iconv2 conv2_src sup2 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VICMP2 sup2 cmp2_src 0
XLM2 icmp2 icmp2 cmp2_src sup2 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
COK2 ok2 0 12f

.tran 1n 12u
.save v(sup1) v(pd1) v(ok1) v(ok2) i(VBLK1) i(VICONV1) i(VICONV2)

.control
set num_threads=1
run

let vhalf = vecmax(v(sup1))/2
let tend = 12e-6

* POWER-DOWN CURRENT
meas tran bias_pd avg i(VBLK1) from=50n to=95n
let bias_pd_na = bias_pd*1e9
echo "bias_pd_na = $&bias_pd_na"

* RELEASE FROM POWER-DOWN
meas tran pd_fall when v(pd1)=vhalf fall=1
meas tran ok1_end find v(ok1) at=11.9u
meas tran iconv1_end avg i(VICONV1) from=11.5u to=12u
let iconv_pd_ua = iconv1_end*1e6
let t_bias_ns = tend*1e9
if vecmax(v(ok1)) > vhalf
  meas tran ok1_rise when v(ok1)=vhalf rise=1 from=100n
  let t_bias_ns = (ok1_rise - pd_fall)*1e9
end
let started_pd = 0
if ok1_end > vhalf
  if iconv_pd_ua > 0.6
    if iconv_pd_ua < 6
      let started_pd = 1
    end
  end
end
echo "t_bias_ns = $&t_bias_ns"
echo "iconv_pd_ua = $&iconv_pd_ua"
echo "started_pd = $&started_pd"

* SUPPLY RAMP
meas tran ok2_end find v(ok2) at=11.9u
meas tran iconv2_end avg i(VICONV2) from=11.5u to=12u
let iconv_ramp_ua = iconv2_end*1e6
let started_ramp = 0
if ok2_end > vhalf
  if iconv_ramp_ua > 0.6
    if iconv_ramp_ua < 6
      let started_ramp = 1
    end
  end
end
echo "iconv_ramp_ua = $&iconv_ramp_ua"
echo "started_ramp = $&started_ramp"
.endc
.end
