.subckt comparator IOUT ICMP PD TRIP VDDA VSSA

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
XCLAMP VSSA ICMP IOUT VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* INTEGRATING CAPACITOR
* None is drawn. IOUT's own capacitance, mostly the conveyor's drain and the mirror drains, is C_INT,
* and a kit capacitor here costs about 0.5 ns of latency at ss_hot.

* GAIN STAGE
* The input PMOS is l=0.25 so that it stays off at the clamped rest level at ff_hot, where an
* l=0.15 device drew about 11 uA. A strong PMOS against a weak NMOS trips nearer the rest level.
XGAIN_P GAIN IOUT VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGAIN_N GAIN IOUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT BUFFER
* No gate with PD is needed here. In power-down IOUT is held at VDDA, so GAIN is low and TRIP too.
XINV_P GAINB GAIN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINV_N GAINB GAIN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low trip for the slow rise of GAIN
XTRIP_P TRIP GAINB VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTRIP_N TRIP GAINB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends comparator
