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
* even when TRIP is high. The PMOS pair is w=10: at w=5 FLAG rose 0.12 ns after QB fell at ss_hot into
* one buf_1 and 20 fF, and each further buf_1 and 30 fF added 0.09 ns; at w=10 those are 0.08 and 0.05 ns.
XBUF_P1 BUFM QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBUF_P2 FLAG PD BUFM VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
