.subckt flag_latch TRIP CLR CLEAR PD FLAG VDDA VSSA

* RESET REQUEST
XRST_P1 RSTM CLR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRST_P2 RSTB CLEAR RSTM VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRST_N1 RSTB CLR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRST_N2 RSTB CLEAR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SET-DOMINANT LOOP
* QB is an AOI21 of (Q and RSTB) or TRIP, so TRIP high wins over a reset. Q is a NOR of QB and PD,
* so PD clears the latch whatever TRIP does.
XAOI_P1 AOIM Q VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAOI_P2 AOIM RSTB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAOI_P3 QB TRIP AOIM VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAOI_N1 QB Q AOIN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAOI_N2 AOIN RSTB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAOI_N3 QB TRIP VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; pulls QB down against the buffer's gates
XNOR_P1 NORM QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNOR_P2 Q PD NORM VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNOR_N1 Q QB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNOR_N2 Q PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FLAG BUFFER
* A NOR of QB and PD, so a strike reaches FLAG two gates after TRIP instead of four, and PD clears FLAG
* even when TRIP is high. PD's device sits at VDDA and is on whenever the macro is armed, so BUFM rests at
* VDDA and QB's device at the output switches with its full gate voltage at once. PD's device is w=28,
* since its gate adds nothing to QB's load, and QB's is w=14. With QB's device at VDDA and both at w=10,
* FLAG rose 0.09 ns after QB fell at ss_hot into one buf_1 and 20 fF, and each further buf_1 and 30 fF
* added 0.04 ns; now 0.05 and 0.02 ns.
XBUF_P1 BUFM PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
XBUF_P2 FLAG QB BUFM VDDA sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XBUF_N1 FLAG QB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XBUF_N2 FLAG PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* ESTIMATED WIRE LOADS
CW_RSTM RSTM VSSA 1f
CW_RSTB RSTB VSSA 2f
CW_AOIM AOIM VSSA 1f
CW_AOIN AOIN VSSA 1f
CW_QB QB VSSA 2f
CW_NORM NORM VSSA 1f
CW_Q Q VSSA 2f
CW_BUFM BUFM VSSA 1f

.ends flag_latch
