R4 unrestored NMOS-passed high at an output inverter, tt
* ----------------------------------------------------------------------------
* r4_unrestored_high_tt.sp: unrestored pass-node high, tt corner
* ----------------------------------------------------------------------------

* r4_unrestored_high_ss.sp differs from this deck only in the three corner
* lines below, because ngspice loads one model section per run.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp  25
.param supply = 1.80

* ---- supply and input -------------------------------------------------------

Vdd    vdd    0     {supply}
Vin    in     0     pwl(0 0 10p {supply})

* ---- pass device and load ---------------------------------------------------

Xpass  in     vdd   node   0     sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
Cnode  node   0     2f

* etm_inv_1 sizes. Its PMOS source is fed through Vinv so that i(Vinv) is
* the inverter's own supply current.
Vinv   vdd    vinv  0
XMP    out    node  vinv   vdd   sky130_fd_pr__pfet_01v8  w=1.12 l=0.15
XMN    out    node  0      0     sky130_fd_pr__nfet_01v8  w=0.42 l=0.15

* ---- figures ----------------------------------------------------------------

.tran 1p 200n 0 5p

.meas tran node_1ns        find v(node)  at=1n
.meas tran node_6ns        find v(node)  at=6n
.meas tran node_200ns      find v(node)  at=200n
.meas tran inverter_6ns    find i(Vinv)  at=6n
.meas tran inverter_200ns  find i(Vinv)  at=200n

.control
set num_threads=1
.endc

.end
