conveyor rest point, block alone
.include $ROOT/bench/well_load.spice

VDDA vdda 0 {vdd}
VMON vmon 0 {vmon}
VPD pd 0 0
VHOLD hold 0 0
VBIAS_OK bias_ok 0 {vdd}
Iref iconv 0 2u

* BLOCK AND WELL
* VREP sits on ICONV, where the restorer's reset leaves it, so the rest error is the block's own before
* any correction.
Xconveyor well iout iconv iconv pd hold bias_ok vdda 0 conveyor
Xwell well vmon well_load

* COMPARATOR INPUT
* IOUT sits where the armed comparator holds it, so the source takes the copy of I_S less the replica.
Vout iout 0 {vdd-0.4}

.control
set num_threads=1
save well Vout#branch
op

* A failed operating point leaves empty vectors.
if length(v(well)) > 0
  let well_rest_mv = v(well)*1000
  let rest_error_ua = -i(Vout)*1e6
  echo "well_rest_mv = $&well_rest_mv"
  echo "rest_error_ua = $&rest_error_ua"
end
.endc
.end
