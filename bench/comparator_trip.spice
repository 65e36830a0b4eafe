comparator trip current against a slow ramp on IOUT

VDDA vdda 0 {vdd}
VPD pd_src 0 0
RPD pd_src pd 1k

* ICMP SINK AND IOUT RAMP
* The ramp starts after 0.5 us, once ICMP has settled, and reaches 20 uA 4 us later.
Iicmp icmp 0 2u
Iramp iout 0 pwl(0 0 0.5u 0 4.5u 20u)
Ctrip trip 0 5f

* RESTORER PORTS
* Armed, with the restorer tracking (FIRE high, CLR low). VREP drives only its wire, so the restorer loop
* stays open. Closed through a replica, the restorer would follow the slow ramp and move the trip, and the
* figure is the comparator's own threshold. ICONV only reaches the reset pair, which is off while FIRE is
* high, so a copy of the conveyor's reference diode at 2 uA is enough.
VFIRE fire 0 {vdd}
VCLR clr 0 0
Cvrep vrep 0 5f
Iiconv iconv 0 2u
XICONV1 iconv iconv vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XICONV2 iconv iconv vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xdut iout icmp iconv vrep fire clr pd trip vdda 0 comparator

.tran 2n 4.6u
.save v(trip) v(vdda)

.control
set num_threads=1
run

let vhalf = v(vdda)[0]/2
meas tran trip_rest max v(trip) from=0.3u to=0.5u
meas tran trip_peak max v(trip) from=0.5u to=4.6u
if trip_rest < vhalf and trip_peak > vhalf
  meas tran trip_time when v(trip)=$&vhalf rise=1 from=0.5u
  let trip_ua = (trip_time - 0.5u)/4u*20
  echo "trip_ua = $&trip_ua"
end
.endc
.end
