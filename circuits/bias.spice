.subckt bias PD ICONV ICMP BIAS_OK VDDA VSSA

* POWER-DOWN INVERTER
* Logic devices are 0.5 um long, because minimum-length off devices leaked 185 nA at ff_hot.
XMPA active PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNA active PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BETA MULTIPLIER CORE
* The core, ICONV and detector nfets are one 1 x 4 um unit in moderate inversion at 1 uA.
* Larger units match better but slow the core's settling after start-up.
XM1 ngate ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2a pgate ngate degen VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2b pgate ngate degen VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2c pgate ngate degen VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2d pgate ngate degen VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R1 is n+ diffusion, eight equal segments. Its temperature coefficient (about +1500 ppm/K) cancels the
* multiplier's PTAT, and its corners follow the NMOS, so the core's units stay within 9% of tt at the five
* corners.
* A high-resistance poly R1 gave 0.72x at ss_cold and 1.42x at ff_hot.
XR1a degen r1_1 VSSA sky130_fd_pr__res_generic_nd w=0.5 l=46
XR1b r1_1 r1_2 VSSA sky130_fd_pr__res_generic_nd w=0.5 l=46
XR1c r1_2 r1_3 VSSA sky130_fd_pr__res_generic_nd w=0.5 l=46
XR1d r1_3 r1_4 VSSA sky130_fd_pr__res_generic_nd w=0.5 l=46
XR1e r1_4 r1_5 VSSA sky130_fd_pr__res_generic_nd w=0.5 l=46
XR1f r1_5 r1_6 VSSA sky130_fd_pr__res_generic_nd w=0.5 l=46
XR1g r1_6 r1_7 VSSA sky130_fd_pr__res_generic_nd w=0.5 l=46
XR1h r1_7 VSSA VSSA sky130_fd_pr__res_generic_nd w=0.5 l=46 ; 0.98 uA per output unit at tt
* The nfet units set most of the core's mismatch, 7% sigma at the outputs. Four times their area, with a larger
* pfet mirror, took it to 3.9% but left the outputs settling for up to 790 ns after power-down release. The pfet mirror at 3/6 is the largest
* that still leaves XM2 saturated at ss_cold 1.62 V, where the diode needs about 1.3 V.
XM3 pgate pgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4 ngate pgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* POWER-DOWN SWITCHES
XMPD1 pgate active VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND1 ngate PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* START-UP
* The pull-up is cut by BIAS_OK, so the start-up draws nothing once the detector trips.
* XMS6 is long on purpose. A strong pull on pgate overshoots the core current 3.5x.
XMS1 pull_one PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 pull_two BIAS_OK pull_one VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3 kick ngate pull_two VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS4 kick ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5 kick PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS6 pgate kick VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS7 VDDA kick ngate VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT SINKS
XMO1a ICONV ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO1b ICONV ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The ICMP sinks are shorter at the same W/L, so they give 0.87x of their tt current at ss_cold and 1.11x at
* ff_hot, against 0.92x and 1.06x for the core's units. The threshold current then keeps its leakage margin at
* ff_hot, and its drain term shrinks at ss_cold.
XMO2a ICMP ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.77 l=3 ad=0.22 as=0.22 pd=2.12 ps=2.12
XMO2b ICMP ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.77 l=3 ad=0.22 as=0.22 pd=2.12 ps=2.12

* CURRENT DETECTOR
* A second, degenerated unit against a half-size pfet copy. It wins below about a third
* of the tt core current and loses above it, and the trip point tracks the core over corners.
XMD1 sense pgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMD2 sense ngate sense_degen VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 sense_degen VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=180 ; trips at 0.35 uA core current at tt
XMD3 sense PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIAS_OK BUFFER
XMB1 not_ready sense VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB2 not_ready sense VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB3 BIAS_OK not_ready VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 BIAS_OK not_ready VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS (plain capacitors until the layout exists)
Cw1 active VSSA 2f
Cw2 ngate VSSA 5f
Cw3 pgate VSSA 4f
Cw4 degen VSSA 3f
Cw5 pull_one VSSA 1f
Cw6 pull_two VSSA 1f
Cw7 kick VSSA 2f
Cw8 sense VSSA 2f
Cw9 sense_degen VSSA 3f
Cw10 not_ready VSSA 1f

.ends bias
