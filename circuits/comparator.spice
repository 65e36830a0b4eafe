.subckt comparator IOUT ICMP ICONV VREP FIRE CLR PD TRIP VDDA VSSA

* POWER-DOWN CONTROL
XPDI_P PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDI_N PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_REF ICMP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_OUT IOUT PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE DIODE
* Every mirror unit is w=1 l=2 at 1 uA, with a sigma of about 4% in current. Units of w=2 l=4 held
* ICMP high for 100 ns after power-down at ss_cold, and the rest clamp with it, so the test charge
* did not reach the trip point and arming ended in FAIL.
XREF1 ICMP ICMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREF2 ICMP ICMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* THRESHOLD MIRROR
XTH1 IOUT ICMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH2 IOUT ICMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH3 IOUT ICMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH4 IOUT ICMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH5 IOUT ICMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH6 IOUT ICMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH7 IOUT ICMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REST CLAMP
* The clamp takes the spare threshold current at rest and holds IOUT about 0.4 V below VDDA, so the
* mirror units stay saturated. Resting in triode, their channel charge would add to C_INT. The clamp
* is short for its low threshold, and w=3 rests IOUT about 70 mV lower, nearer the gain stage's trip.
* Its drain goes to the restorer's sense diode, which leaves it about 0.4 V of drain-source voltage.
XCLAMP CD ICMP IOUT VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* BASELINE RESTORER
* A slow servo holds the clamp's current at a set value by moving VREP, the gate of five of the
* conveyor's replica units, so the conveyor's DC error and any standing well leakage stay out of the
* spare current. FIRE low resets it to zero correction (VREP at ICONV); FIRE and CLR high acquire fast;
* FIRE high alone tracks slowly. A fall of the clamp's current below a third to a half of its set value
* holds the tracking for a fixed time, after which it runs again whatever TRIP or the flag do.

* SENSE AND REFERENCE
* Long NMOS diodes run near 0.25 V of overdrive, where gm/I is low, so that an offset of the amplifier
* is a small share of the clamp's current. Six and a half units against one set the clamp at 6.5
* reference units, where it sat on average before the restorer, so Q_th keeps its corner values.
XCD1 CD CD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD2 CD CD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD3 CD CD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD4 CD CD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD5 CD CD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD6 CD CD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD7 CD CD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSET_SRC RD ICMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one threshold unit
XSET_D RD RD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATING AMPLIFIER
* NMOS pair, since the diodes sit 0.7 to 0.9 V above VSSA. A lower CD pulls VREP down, which raises the
* replica's current and with it the clamp's. The tails mirror RD: 0.2 uA when tracking, none while
* frozen, and 3 uA more when acquiring. Switching a tail leaves VREP a kick, the charge that the load's
* gates give up or take while they settle, so the loads are small. Over a whole freeze the two kicks
* cancel, since the loads return to the same current.
XOA OM CD CS VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOB VREP RD CS VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOLA OM OM VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOLB VREP OM VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENS CS FRZB TS VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS TS RD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENF CS ENF TF VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTF TF RD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLDING CAPACITOR
* PMOS gate capacitance to VDDA, so a supply step moves VREP with the replica's sources.
XCH1 VDDA VREP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCH2 VDDA VREP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* RESET
* While FIRE is low VREP sits on four PMOS diodes of the conveyor's reference unit, fed by a copy of four
* ICONV units, so it settles on ICONV (zero correction) and follows ICONV while the bias settles. PD parks
* VREP at VSSA and opens the diodes.
XRNR_PA RNM FIRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNR_PB RST PD RNM VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; long, its output is low in power-down
XRNR_NA RST FIRE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNR_NB RST PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRC1 RCD ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRC2 RCD ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRC3 RCD ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRC4 RCD ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRCS RCD RST RCN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRCN RCN RCN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRCO RCN FIRE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink off while armed
XRSINK VREP RCN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The diodes' switch sits in their drain, where its drop leaves the gate-source voltage alone.
XRD1 RDD VREP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD2 RDD VREP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD3 RDD VREP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD4 RDD VREP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDS RDD RST VREP VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVPD VREP PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* While FIRE is low the set point's diode is joined to the sense diodes, which carry six and a half units,
* so it is near its level when FIRE rises. Its one unit alone takes more than 150 ns to charge its gates.
XJOIN CD RST RD VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FLOOR DETECTOR
* A seventh of the clamp beside it feeds FS against a third of a sense unit, so FS falls when the clamp
* carries less than a third to a half of its set current. The sense diodes' 0.5 pF would hold CD up for
* more than 10 ns after the clamp stops. FALL is a NOR of FS and PD, so it stays low while the bias is off.
XCLS FS ICMP IOUT VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFSN FS RD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFSPD FS PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNFL_PA NFLM FS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNFL_PB FALL PD NFLM VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNFL_NA FALL FS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNFL_NB FALL PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FREEZE TIMER
* While FALL is high one threshold unit charges about 100 fF on D, which crosses DB's threshold about
* 50 ns later and ends the freeze even if FALL stays high. FALL low empties D at once.
XDLP1 DM ICMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLP2 D FALLB DM VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDLN D FALLB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDLC VSSA D VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESTORER LOGIC
* FRZB = NAND(FALL, DB) is low during the freeze, which holds only the tracking tail: ENS = FRZB.
* ENF = FIRE and CLR, so a freeze cannot take the acquisition. A die whose clamp hovers near the floor
* after the test charge on standing leakage started one late enough to cover all 40 ns of it.
XIFL1_P FALLB FALL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIFL1_N FALLB FALL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIFL2_P FALLS FALLB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; long, its output is low in power-down
XIFL2_N FALLS FALLB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIDL_P DB D VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIDL_N DB D VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF_PA FRZB FALLS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNF_PB FRZB DB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNF_NA FRZB FALLS NFM1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNF_NB NFM1 DB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA_PA ENFB FIRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA_PB ENFB CLR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA_NA ENFB FIRE NAM1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA_NB NAM1 CLR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIEF_P ENF ENFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; long, its output is low in power-down
XIEF_N ENF ENFB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INTEGRATING CAPACITOR
* None is drawn. IOUT's own capacitance, mostly the conveyor's drain and the mirror drains, is C_INT,
* and a kit capacitor here costs about 0.5 ns of latency at ss_hot.

* GAIN STAGE
* A strong PMOS against a weak NMOS trips nearer the rest level. The input PMOS is l=0.22: at l=0.25
* its higher threshold put the trip 0.1 ns later at ss_hot, and an l=0.15 device drew about 11 uA at
* the clamped rest level at ff_hot, where l=0.22 adds a quarter of a microampere to l=0.25.
XGAIN_P GAIN IOUT VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGAIN_N GAIN IOUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT BUFFER
* No gate with PD is needed here. In power-down IOUT is held at VDDA, so GAIN is low and TRIP too.
* Only the rising edge of TRIP is timed, so the devices that make it are the strong ones.
XINV_P GAINB GAIN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small load on GAIN
XINV_N GAINB GAIN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low trip for the slow rise of GAIN
XTRIP_P TRIP GAINB VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; drives the latch's set device
XTRIP_N TRIP GAINB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends comparator
