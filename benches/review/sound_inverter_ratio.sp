Sound point: PMOS to NMOS width ratio of a VDD/2 inverter, tt
* ----------------------------------------------------------------------------
* sound_inverter_ratio.sp: inverter switching threshold against Wp/Wn, tt
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp  25
.param supply = 1.80

* ---- inverters, Wn 0.42 -----------------------------------------------------

Vdd    vdd    0     {supply}
Vin    in     0     0
XP260  o260   in    vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.092 l=0.15
XN260  o260   in    0      0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
XP267  o267   in    vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.12  l=0.15
XN267  o267   in    0      0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
XP300  o300   in    vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15
XN300  o300   in    0      0     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15

* ---- figures ----------------------------------------------------------------

.dc Vin 0 {supply} 0.5m

.meas dc vm_ratio2p60  find v(in)  when v(o260)=v(in)
.meas dc vm_ratio2p67  find v(in)  when v(o267)=v(in)
.meas dc vm_ratio3p00  find v(in)  when v(o300)=v(in)

* Linear between the two outer ratios, which bracket VDD/2
.meas dc ratio_half    param='2.60 + 0.40*(supply/2 - vm_ratio2p60)/(vm_ratio3p00 - vm_ratio2p60)'

.control
set num_threads=1
.endc

.end
