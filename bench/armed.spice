.include $ROOT/bench/harness.spice

* SEQUENCER OUTPUTS
* CLEAR pulses once so the latch starts from a defined state. CLR stays low, because CLR high puts the
* baseline restorer in fast acquisition, and the operating point then holds its fast balance.
VPD_SRC    pd_src    0 0
VHOLD_SRC  hold_src  0 0
VFIRE_SRC  fire_src  0 {vdd}
VCLR_SRC   clr_src   0 0
VCLEAR_SRC clear_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
