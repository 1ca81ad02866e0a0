Risk: pass node behind two series NMOS without a latch, ss
* ----------------------------------------------------------------------------
* risk_no_latch.sp: unlatched rising edge after two NMOS, ss corner
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp  100
.param supply = 1.60

* ---- supply and input -------------------------------------------------------

Vdd    vdd    0     {supply}
Vin    in     0     pwl(0 0 10p {supply})

* ---- pass devices and load --------------------------------------------------

Xpass1 in     vdd   mid    0     sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
Xpass2 mid    vdd   node   0     sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
Cnode  node   0     2f
XMP    out    node  vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.12 l=0.15
XMN    out    node  0      0     sky130_fd_pr__nfet_01v8  w=0.42 l=0.15

* ---- figures ----------------------------------------------------------------

.tran 1p 10n 0 5p

.meas tran node_half     trig v(in) val='supply/2' rise=1 targ v(node) val='supply/2' rise=1
.meas tran node_4p75ns   find v(node)  at=4.75n

.control
set num_threads=1
.endc

.end
