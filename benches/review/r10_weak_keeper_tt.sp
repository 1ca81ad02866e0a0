R10 weak keeper behind two series NMOS, tt
* ----------------------------------------------------------------------------
* r10_weak_keeper_tt.sp: long-keeper restore after two NMOS, tt
* ----------------------------------------------------------------------------

* r10_weak_keeper_ss.sp differs from this deck only in the three corner
* lines below, because ngspice loads one model section per run.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp  25
.param supply = 1.80

* ---- supply and input -------------------------------------------------------

Vdd    vdd    0     {supply}
Vin    in     0     pwl(0 0 10p {supply})

* ---- pass devices and load --------------------------------------------------

Xpass1 in     vdd   mid    0     sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
Xpass2 mid    vdd   node   0     sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
Cnode  node   0     2f

* ---- VDD/2 inverter (etm_inv_1 sizes) and keeper ----------------------------

XMP    out    node  vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.12 l=0.15
XMN    out    node  0      0     sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
Vkeep  vdd    vkeep 0
XMK    node   out   vkeep  vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=1.00

* ---- figures ----------------------------------------------------------------

.tran 1p 50n 0 5p

.meas tran node_4p75ns    find v(node)    at=4.75n
.meas tran out_4p75ns     find v(out)     at=4.75n
.meas tran keeper_4p75ns  find i(Vkeep)   at=4.75n
.meas tran out_fall       trig v(in) val='supply/2' rise=1 targ v(out)  val='supply/2'     fall=1
.meas tran node_restore   trig v(in) val='supply/2' rise=1 targ v(node) val='0.9*supply'   rise=1

.control
set num_threads=1
.endc

.end
