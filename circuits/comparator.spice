.subckt comparator IOUT ICMP PD TRIP VDDA VSSA

* POWER-DOWN CONTROL
XPDI_P PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDI_N PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_REF ICMP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_OUT IOUT PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE DIODE
* Every mirror unit is w=1 l=2 at 1 uA, with a sigma of about 4% in current. Units of w=2 l=4 held
* ICMP high for 100 ns after power-down at ss_cold, and arming ended in FAIL.
XREF1 GREF GREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREF2 GREF GREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REST OFFSET
* The bias current drops about 0.3 V here, so the clamp's gate sits that far below the diode's. 165 um of
* res_high_po is about 150 kOhm.
XROFF GREF ICMP VSSA sky130_fd_pr__res_high_po w=0.35 l=165

* THRESHOLD MIRROR
XTH1 IOUT GREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH2 IOUT GREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH3 IOUT GREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH4 IOUT GREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH5 IOUT GREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REST CLAMP
* The clamp runs at the reference diode's current per square, so its gate-source drop cancels the diode's
* and IOUT rests one offset below VDDA at every corner. A short clamp on the diode's own gate rested
* 0.30 to 0.60 V below VDDA. An l=2 clamp matched better but put 20 fF of gate on IOUT.
XCLAMP VSSA ICMP IOUT VDDA sky130_fd_pr__pfet_01v8 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* INTEGRATING NODE
* None is drawn. IOUT's own capacitance, mostly the conveyor's drain and the mirror drains, is C_INT.

* GAIN STAGE
* An NMOS against one mirror unit, so the trip point is the NMOS's gate voltage at 1 uA. It follows the
* NMOS threshold, which is high where the drain term is large (slow process). The short PMOS on IOUT is off
* at rest and speeds the rise of GAIN once the node is well below the trip.
XGAIN_N GAIN IOUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGAIN_S GAIN GREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGAIN_P GAIN IOUT VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT BUFFER
* No gate with PD is needed here. In power-down IOUT is held at VDDA, so GAIN is low and TRIP too.
XINV_P GAINB GAIN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINV_N GAINB GAIN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low trip for the slow rise of GAIN
XTRIP_P TRIP GAINB VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTRIP_N TRIP GAINB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends comparator
