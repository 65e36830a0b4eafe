.subckt conveyor_control ICONV PD HOLD WELL VDDA VSSA

* POWER-DOWN LOGIC
XPDI_P PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDI_N PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNOR_PA NORM PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNOR_PB OPEN HOLD NORM VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNOR_NA OPEN PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNOR_NB OPEN HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLI_P CLAMP OPEN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCLI_N CLAMP OPEN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE DIODE
* Unit PMOS is w=1 l=1 at 1 uA, as in the comparator, so I_S and its replica there match in kind.
XOFF_REF ICONV PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREF1 ICONV ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREF2 ICONV ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STANDING CURRENT INTO THE WELL
* 8 uA at tt sets the sink gm at rest and refills the well after the switch opens.
XIS1 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS2 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS3 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS4 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS5 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS6 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS7 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS8 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WELL SWITCH
* Closed by PD or HOLD. It holds the well against I_S, which flows until the bias stops.
XSWITCH WELL CLAMP VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ESTIMATED WIRE LOADS
CW_PDB PDB VSSA 1f
CW_OPEN OPEN VSSA 1f
CW_CLAMP CLAMP VSSA 2f

.ends conveyor_control

.subckt conveyor_booster WELL GATE ICONV PD VDDA VSSA

* TAIL
* 26 uA from 26 units. The extra gm speeds the input loop at ss_hot, where it sets the latency.
XTB1 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB2 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB3 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB4 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB5 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB6 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB7 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB8 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB9 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB10 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB11 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB12 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB13 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB14 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB15 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB16 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB17 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB18 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB19 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB20 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB21 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB22 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB23 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB24 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB25 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB26 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* The WELL side is twice as wide, so the loop settles the well about 50 mV above ground
* with the other input on VSSA. Bodies on the common source keep headroom for the tail at 1.62 V.
XPW1 MIRB WELL TAILB TAILB sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPW2 MIRB WELL TAILB TAILB sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR GATE VSSA TAILB TAILB sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MIRROR LOAD
* One unit short on the output side leaves about 1 uA of the pair current for the output diode.
XMI1 MIRB MIRB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 MIRB MIRB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3 MIRB MIRB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4 MIRB MIRB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI5 MIRB MIRB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI6 MIRB MIRB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI7 MIRB MIRB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI8 MIRB MIRB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO1 GATE MIRB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 GATE MIRB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3 GATE MIRB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4 GATE MIRB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO5 GATE MIRB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO6 GATE MIRB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO7 GATE MIRB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT DIODE
* Its gm sets the booster gain near 4 and its pole above the loop crossover.
XDIODE GATE GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOFF_GATE GATE PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
CW_GATE GATE VSSA 3f
CW_TAILB TAILB VSSA 2f
CW_MIRB MIRB VSSA 2f

.ends conveyor_booster

.subckt conveyor_cascode WELL COPY CASC ICONV PD VDDA VSSA

* CASCODE AMPLIFIER
XTC1 TAILC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC2 TAILC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC3 TAILC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC4 TAILC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* A 2.5 mV offset of this pair moves the copy by about 2 % at the rest point.
XPA MIRC WELL TAILC TAILC sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB CASC COPY TAILC TAILC sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

XNA MIRC MIRC VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB CASC MIRC VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF_CASC CASC PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
CW_CASC CASC VSSA 2f
CW_TAILC TAILC VSSA 1f
CW_MIRC MIRC VSSA 1f

.ends conveyor_cascode

.subckt conveyor_mirror WELL GATE CASC COPY IOUT VSSA

* SINK AND COPY
* Matched pair, body on VSSA. At w=4 l=0.5 and an Avt of 5 mV um the pair has about 3.5 mV of
* sigma, which is 4.5 % of the copied current at a gm/I of 13 /V. Larger devices slow the input loop.
XSINK WELL GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCOPY COPY GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT CASCODE
XCASCODE IOUT CASC COPY VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ESTIMATED WIRE LOADS
CW_COPY COPY VSSA 2f

.ends conveyor_mirror

.subckt conveyor WELL IOUT ICONV PD HOLD VDDA VSSA

Xcontrol ICONV PD HOLD WELL VDDA VSSA conveyor_control
Xbooster WELL GATE ICONV PD VDDA VSSA conveyor_booster
Xcascode WELL COPY CASC ICONV PD VDDA VSSA conveyor_cascode
Xmirror WELL GATE CASC COPY IOUT VSSA conveyor_mirror

.ends conveyor
