Risk: off-state leakage of pfet_01v8, ss
* ----------------------------------------------------------------------------
* risk_pfet_leakage.sp: off pfet_01v8 drain current at ss and 100 C
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp  100
.param supply = 1.60

* ---- off devices ------------------------------------------------------------

* Gate, source and body sit on the swept supply and each drain on its own
* 0 V ammeter. Diffusion areas are left at zero, so junction leakage is not
* included. The widths keep off the 1 µm boundary between two model bins,
* where the current depends on which way the width rounds.
Vdd    vdd    0     {supply}
Vd042  d042   0     0
Vd084  d084   0     0
Vd112  d112   0     0
Vd200  d200   0     0
XM042  d042   vdd   vdd    vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15
XM084  d084   vdd   vdd    vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15
XM112  d112   vdd   vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.12 l=0.15
XM200  d200   vdd   vdd    vdd   sky130_fd_pr__pfet_01v8  w=2.00 l=0.15

* ---- figures ----------------------------------------------------------------

.dc Vdd 0 {supply} 10m

.meas dc leak_w0p42    find i(Vd042)  at={supply}
.meas dc leak_w0p84    find i(Vd084)  at={supply}
.meas dc leak_w1p12    find i(Vd112)  at={supply}
.meas dc leak_w2p00    find i(Vd200)  at={supply}
.meas dc per_um_w0p42  param='leak_w0p42/0.42'
.meas dc per_um_w0p84  param='leak_w0p84/0.84'
.meas dc per_um_w1p12  param='leak_w1p12/1.12'
.meas dc per_um_w2p00  param='leak_w2p00/2.00'

.control
set num_threads=1
.endc

.end
