.subckt kapwell WELL PD HOLD FIRE CLR CLEAR FLAG BIAS_OK VDDA VSSA

* BLOCKS
Xbias       PD ICONV ICMP BIAS_OK VDDA VSSA bias
Xconveyor   WELL IOUT ICONV VREP PD HOLD BIAS_OK VDDA VSSA conveyor
Xcomparator IOUT ICMP ICONV VREP FIRE CLR PD TRIP VDDA VSSA comparator
Xlatch      TRIP CLR CLEAR PD FLAG VDDA VSSA flag_latch
Xinjector   FIRE WELL VDDA VSSA injector

* ESTIMATED WIRE LOADS
* routes between blocks, about 0.1 fF/um of met1 and met2
Cwire_well  WELL  VSSA 10f
Cwire_iconv ICONV VSSA 4f
Cwire_icmp  ICMP  VSSA 4f
Cwire_iout  IOUT  VSSA 3f
Cwire_trip  TRIP  VSSA 2f
Cwire_vrep  VREP  VSSA 5f

.ends kapwell
