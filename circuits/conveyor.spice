.subckt conveyor_control ICONV VREP PD HOLD BIAS_OK WELL IOUT VDDA VSSA

* POWER-DOWN LOGIC
XPDI_P PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDI_N PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNOR_PA NORM PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNOR_PB OPEN HOLD NORM VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNOR_NA OPEN PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNOR_NB OPEN HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SWITCH DRIVE
* CLAMP is a NAND of OPEN and BIAS_OK, so the switch also closes while the bias is down. With no bias
* there is no sink and no I_S, and leakage alone would take the well to forward bias.
XCLI_P CLAMP OPEN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBOK_P CLAMP BIAS_OK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCLI_N CLAMP OPEN CLAMP_STACK VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBOK_N CLAMP_STACK BIAS_OK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE DIODE
* I_S and its replica are this w=1 l=1 unit at 1 uA. Larger units matched better but left ICONV
* settling for 300 ns after power-down, past the fire step.
XOFF_REF ICONV PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREF1 ICONV ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREF2 ICONV ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STANDING CURRENT AND ITS REPLICA
* I_S into the well sets the sink gm at rest and refills the well after the switch opens. The replica
* feeds the same current into IOUT, so the copy of I_S cancels on the diode that sets both, and the
* replica units sit interleaved with the I_S units.
XIS1 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS2 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS3 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS4 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS5 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS6 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS7 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS8 WELL ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Five replica units are fixed. Five more take their gate from the comparator's baseline restorer,
* which moves VREP so that the clamp carries its set current. They hang under a limiter of seven short
* units on ICONV (no matching needed, so a quarter of the gate area). With VREP at ICONV they give about
* 3 uA, which is zero correction. The restorer can take off at most that, below the threshold current
* less the largest copy error, and add about 5 uA at ss_cold to 7 uA at tt, above the largest error
* plus 2 uA of leakage.
XRP1 IOUT ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 IOUT ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP3 IOUT ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP4 IOUT ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP5 IOUT ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS1 IOUT VREP RSRC VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS2 IOUT VREP RSRC VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS3 IOUT VREP RSRC VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS4 IOUT VREP RSRC VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS5 IOUT VREP RSRC VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRL1 RSRC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRL2 RSRC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRL3 RSRC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRL4 RSRC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRL5 RSRC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRL6 RSRC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRL7 RSRC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WELL SWITCH
* Closed by PD or HOLD, or while BIAS_OK is low. It holds the well against I_S, which flows until the
* bias stops.
XSWITCH WELL CLAMP VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58


.ends conveyor_control

.subckt conveyor_booster WELL GATE ICONV PD VDDA VSSA

* TAIL
* 25 uA from 14 units. The tails need no matching, so their units are short: a quarter of the gate
* area on ICONV for the same current, which lets ICONV settle before the fire step at ss_hot.
XTB1 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTB2 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTB3 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTB4 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTB5 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTB6 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTB7 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTB8 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTB9 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTB10 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTB11 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTB12 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTB13 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTB14 TAILB ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT PAIR
* The WELL side is four times as wide, so the loop rests the well near 80 mV (tt) with the other input
* on VSSA. There the sink and copy are saturated, and a millivolt between their drains moves the copy by
* 0.3% instead of the 1.5% it moved at 50 mV. Bodies on the common source keep headroom for the tail.
XPW1 MIRB WELL TAILB TAILB sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPW2 MIRB WELL TAILB TAILB sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPW3 MIRB WELL TAILB TAILB sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPW4 MIRB WELL TAILB TAILB sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPW5 MIRB WELL TAILB TAILB sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPW6 MIRB WELL TAILB TAILB sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPW7 MIRB WELL TAILB TAILB sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPW8 MIRB WELL TAILB TAILB sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR1 GATE VSSA TAILB TAILB sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR2 GATE VSSA TAILB TAILB sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MIRROR LOAD
* Two units short on the output side leave about 1.5 uA of the pair current for the output diode.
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

* OUTPUT DIODE
* Its gm sets the booster gain and the GATE pole. The sink has more gm in weak inversion than it had at
* 50 mV, so a wider diode trades gain for a pole high enough for 50 degrees at ff_cold.
XDIODE GATE GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XOFF_GATE GATE PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


.ends conveyor_booster

.subckt conveyor_cascode WELL COPY CASC ICONV PD VDDA VSSA

* CASCODE AMPLIFIER
* 13 uA of tail. During a strike CASC must rise about 0.2 V, and with 4 uA the amplifier slewed for
* 0.8 ns of the latency at ss_hot once the layout's capacitance was on CASC.
XTC1 TAILC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC2 TAILC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC3 TAILC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC4 TAILC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC5 TAILC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC6 TAILC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC7 TAILC ICONV VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The offset of this pair sets the copy's drain apart from the sink's. With bodies on the common source,
* CASC sat only 90 mV below it at fs, 1.62 V, 105 C, and the loop lost its gain. Bodies on VDDA raise
* the common source by about 0.2 V.
* Larger gates on COPY pulled the cascode loop's second pole below 50 degrees at ff_cold.
XPA MIRC WELL TAILC VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB CASC COPY TAILC VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

XNA MIRC MIRC VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB CASC MIRC VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOFF_CASC CASC PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


.ends conveyor_cascode

.subckt conveyor_mirror WELL GATE CASC COPY IOUT VSSA

* SINK AND COPY
* Short and wide, so they run in weak inversion at 8 uA with a gm/I near 18 /V. The loop then crosses
* over 15% faster at ss_hot for the same margin at ff_cold, which narrows the threshold charge over the
* corners. The price is matching: each device has about 2.7 mV of sigma, 7% of the copied current.
XSINK WELL GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCOPY COPY GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OUTPUT CASCODE
XCASCODE IOUT CASC COPY VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58


.ends conveyor_mirror

.subckt conveyor WELL IOUT ICONV VREP PD HOLD BIAS_OK VDDA VSSA

Xcontrol ICONV VREP PD HOLD BIAS_OK WELL IOUT VDDA VSSA conveyor_control
Xbooster WELL GATE ICONV PD VDDA VSSA conveyor_booster
Xcascode WELL COPY CASC ICONV PD VDDA VSSA conveyor_cascode
Xmirror WELL GATE CASC COPY IOUT VSSA conveyor_mirror

.ends conveyor
