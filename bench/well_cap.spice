well capacitance at the rest point
.include $ROOT/bench/well_load.spice

VMON vmon 0 {vmon}
VWELL well 0 dc 0.04 ac 1
Xwell well vmon well_load

.ac lin 1 1meg 1meg
.control
set num_threads=1
run
let cwell = -imag(i(VWELL))/(2*pi*1e6)
let cwell_pf = real(cwell)*1e12
echo "cwell_pf = $&cwell_pf"
.endc
.end
