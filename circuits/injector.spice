.subckt injector FIRE WELL VDDA VSSA

* PLATE DRIVER
XDRV1_P FIREB FIRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRV1_N FIREB FIRE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDRV2_P PLATE FIREB VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDRV2_N PLATE FIREB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* TEST CHARGE
* About 111 fF, so 200 fC at 1.8 V
XCINJ WELL PLATE sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3

* ESTIMATED WIRE LOADS
CW_FIREB FIREB VSSA 1f
CW_PLATE PLATE VSSA 3f

.ends injector
