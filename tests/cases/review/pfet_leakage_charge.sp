Off pfet_01v8 charging a capacitor, ss
* ----------------------------------------------------------------------------
* pfet_leakage_charge.sp: off-state leakage from the charge it delivers
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp  100
.param supply = 1.60
.param load   = 20f
.param window = 100n

* ---- off device on a capacitor ----------------------------------------------

* The drain starts at 0 V and rises by only a few mV in the window, so the
* device keeps the full supply across it.
Vdd    vdd    0     {supply}
XM112  drain  vdd   vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.12 l=0.15
Cload  drain  0     {load}
.ic v(drain)=0

* ---- figures ----------------------------------------------------------------

.tran 10p {window} 0 100p

.meas tran drain_end     find v(drain)  at={window}
.meas tran per_um_w1p12  param='load*drain_end/window/1.12'

.control
set num_threads=1
.endc

.end
