etm_inv_1 transfer curve at tt, with the unit-gain points found by ngspice
* ----------------------------------------------------------------------------
* inv_transfer_tt.sp: etm_inv_1 curves and ngspice's own VIL and VIH
* ----------------------------------------------------------------------------

* The test copies the committed etm_inv_1 netlist beside this deck.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp  25
.include etm_inv_1.cdl

Vdd   vdd  0  1.8
Va    a    0  0
Xinv  a 0 0 vdd vdd y  etm_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* curves at the bench's 5 mV step, for the noise-margin script
dc va 0 1.8 5m
wrdata curve_inv_a_up.txt v(y)
destroy
dc va 1.8 0 -5m
wrdata curve_inv_a_down.txt v(y)
destroy

* a ten times finer sweep, differentiated by ngspice
dc va 0 1.8 0.5m
let gain = deriv(v(y))
meas dc ref_vil when gain=-1 cross=1
meas dc ref_vih when gain=-1 cross=last
meas dc ref_voh max v(y)
meas dc ref_vol min v(y)
.endc

.end
