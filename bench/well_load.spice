.subckt well_load WELL VMON

* PW2DN JUNCTION
* The kit's pw2dn model puts 900e-12 ohm over the area in series, a conductance near 1e13 S that leaves
* microamps of rounding error on the well. The same junction is written here without the series resistance.
* 8030 um2 with a 358 um edge gives 2.0 pF at VMON 1.8 V, well at ground.
Djunction WELL VMON pw2dn_junction area=8030e-12 pj=358e-6
.model pw2dn_junction d level=1
+ cj={sw_pw_dnw_cj} mj=0.33982 vj=0.58758
+ cjsw={3.743e-10*sw_func_pw_dnw_cj} mjsw=0.23357 vjsw=0.5348
+ js=1.4693e-5 jsw=7.41e-12 n=1.0791
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ tlevc=1 eg=1.17 xti=3.0 tnom=30 fc=0.5

* DIVIDER AND BIAS DEVICES
* bodies on the well, terminals at ground as in the idle divider
Xn1 0 0 0 WELL sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2 0 0 0 WELL sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn3 0 0 0 WELL sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn4 0 0 0 WELL sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn5 0 0 0 WELL sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn6 0 0 0 WELL sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn7 0 0 0 WELL sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn8 0 0 0 WELL sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends well_load
