.include $ROOT/bench/well_load.spice
.include $ROOT/circuits/kapwell.spice

* SUPPLIES
* Logic drivers sit on their own supply so VDDA carries the macro alone. VMON is left to each bench,
* because the strike bench steps it.
VDDA vdda 0 {vdd}
VDIG vdig 0 {vdd}

* SEQUENCER OUTPUT DRIVERS
Xpd_drv    pd_src    0 0 vdig vdig pd    sky130_fd_sc_hd__buf_2
Xhold_drv  hold_src  0 0 vdig vdig hold  sky130_fd_sc_hd__buf_2
Xfire_drv  fire_src  0 0 vdig vdig fire  sky130_fd_sc_hd__buf_2
Xclr_drv   clr_src   0 0 vdig vdig clr   sky130_fd_sc_hd__buf_2
Xclear_drv clear_src 0 0 vdig vdig clear sky130_fd_sc_hd__buf_2

* MACRO AND WELL
Xdut  well pd hold fire clr clear flag bias_ok vdda 0 kapwell
Xwell well vmon well_load

* OUTPUT LOADS
* synchroniser inputs plus 20 fF of route
Xflag_rx flag    0 0 vdig vdig flag_rx    sky130_fd_sc_hd__buf_1
Xbias_rx bias_ok 0 0 vdig vdig bias_ok_rx sky130_fd_sc_hd__buf_1
Cflag_route flag    0 20f
Cbias_route bias_ok 0 20f
