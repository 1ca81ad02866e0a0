Restore proof: static current and transfer curves of the CPL cells
* ----------------------------------------------------------------------------
* dc.sp: CPL static current and swept transfer curves
* ----------------------------------------------------------------------------

* Written by benches/restore/generate.py from the cell specs. Edit the
* generator and run it again, never this deck.

* ---- sweep ------------------------------------------------------------------

* Each input sits between its level source and the sweep on two resistors,
* 1 ohm to the side it follows and 1 Tohm to the other, so it is within
* 2 pV of that side. The control block moves the 1 ohm between sweeps, so
* in each run of the sweep every cell sweeps one of its own inputs in one
* state of its others, and the run takes as many sweeps as the cell with
* the most. A cell with fewer holds state 0 after them. Every cell has its
* own supply source, so that its current is read alone.
Vsweep  sweep  0  0

.csparam supply = {vdd}
.csparam step   = 5m
.param   short  = 1
.param   open   = 1e12
.csparam short  = {short}
.csparam open   = {open}

* KLU takes about half the time of the default solver on the extracted RC
* networks. Note that ngspice 45 with KLU lands on wrong operating points
* when controlled sources drive the inputs (etm_xor2_1 drew 28 nA in one
* state), hence the resistors.
.option klu

* ---- cells ------------------------------------------------------------------

* ---- etm_xor2_1 -------------------------------------------------------------

Vxor2              vdd_xor2         0  {vdd}
Vxor2_a_level      xor2_a_level     0  0
Rxor2_a_held       xor2_a           xor2_a_level     {short}
Rxor2_a_swept      xor2_a           sweep            {open}
Vxor2_b_level      xor2_b_level     0  0
Rxor2_b_held       xor2_b           xor2_b_level     {short}
Rxor2_b_swept      xor2_b           sweep            {open}
Xxor2  xor2_a xor2_b 0 0 vdd_xor2 vdd_xor2 xor2_x  etm_xor2_1

* ---- etm_ha_1 ---------------------------------------------------------------

Vha                vdd_ha           0  {vdd}
Vha_a_level        ha_a_level       0  0
Rha_a_held         ha_a             ha_a_level       {short}
Rha_a_swept        ha_a             sweep            {open}
Vha_b_level        ha_b_level       0  0
Rha_b_held         ha_b             ha_b_level       {short}
Rha_b_swept        ha_b             sweep            {open}
Xha  ha_a ha_b 0 0 vdd_ha vdd_ha ha_cout ha_sum  etm_ha_1

* ---- etm_fa_1 ---------------------------------------------------------------

Vfa                vdd_fa           0  {vdd}
Vfa_a_level        fa_a_level       0  0
Rfa_a_held         fa_a             fa_a_level       {short}
Rfa_a_swept        fa_a             sweep            {open}
Vfa_b_level        fa_b_level       0  0
Rfa_b_held         fa_b             fa_b_level       {short}
Rfa_b_swept        fa_b             sweep            {open}
Vfa_cin_level      fa_cin_level     0  0
Rfa_cin_held       fa_cin           fa_cin_level     {short}
Rfa_cin_swept      fa_cin           sweep            {open}
Xfa  fa_a fa_b fa_cin 0 0 vdd_fa vdd_fa fa_cout fa_sum  etm_fa_1

* ---- runs -------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames

* level of each input in every state, its level and swept flag in every
* sweep, and the curve names
setplot const
* etm_xor2_1
compose xor2_a_static        values 0 0 1 1 0 0 0 0
compose xor2_a_level         values 0 0 0 1 0 0 0 0 0 0 0 0
compose xor2_a_swept         values 1 1 0 0 0 0 0 0 0 0 0 0
compose xor2_b_static        values 0 1 0 1 0 0 0 0
compose xor2_b_level         values 0 1 0 0 0 0 0 0 0 0 0 0
compose xor2_b_swept         values 0 0 1 1 0 0 0 0 0 0 0 0
set xor2_curves = ( a_b0 a_b1 b_a0 b_a1 )

* etm_ha_1
compose ha_a_static          values 0 0 1 1 0 0 0 0
compose ha_a_level           values 0 0 0 1 0 0 0 0 0 0 0 0
compose ha_a_swept           values 1 1 0 0 0 0 0 0 0 0 0 0
compose ha_b_static          values 0 1 0 1 0 0 0 0
compose ha_b_level           values 0 1 0 0 0 0 0 0 0 0 0 0
compose ha_b_swept           values 0 0 1 1 0 0 0 0 0 0 0 0
set ha_curves = ( a_b0 a_b1 b_a0 b_a1 )

* etm_fa_1
compose fa_a_static          values 0 0 0 0 1 1 1 1
compose fa_a_level           values 0 0 0 0 0 0 1 1 0 0 1 1
compose fa_a_swept           values 1 1 1 1 0 0 0 0 0 0 0 0
compose fa_b_static          values 0 0 1 1 0 0 1 1
compose fa_b_level           values 0 0 1 1 0 0 0 0 0 1 0 1
compose fa_b_swept           values 0 0 0 0 1 1 1 1 0 0 0 0
compose fa_cin_static        values 0 1 0 1 0 1 0 1
compose fa_cin_level         values 0 1 0 1 0 1 0 1 0 0 0 0
compose fa_cin_swept         values 0 0 0 0 0 0 0 0 1 1 1 1
set fa_curves = ( a_b0_cin0 a_b0_cin1 a_b1_cin0 a_b1_cin1 b_a0_cin0 b_a0_cin1 b_a1_cin0 b_a1_cin1 cin_a0_b0 cin_a0_b1 cin_a1_b0 cin_a1_b1 )

* static current, one operating point in each input state
let xor2_static = 0
let ha_static = 0
let fa_static = 0
let slot = 0
repeat 8
  let level = const.xor2_a_static[const.slot] * supply
  alter vxor2_a_level dc = $&level
  let level = const.xor2_b_static[const.slot] * supply
  alter vxor2_b_level dc = $&level
  let level = const.ha_a_static[const.slot] * supply
  alter vha_a_level dc = $&level
  let level = const.ha_b_static[const.slot] * supply
  alter vha_b_level dc = $&level
  let level = const.fa_a_static[const.slot] * supply
  alter vfa_a_level dc = $&level
  let level = const.fa_b_static[const.slot] * supply
  alter vfa_b_level dc = $&level
  let level = const.fa_cin_static[const.slot] * supply
  alter vfa_cin_level dc = $&level
  op
  let current = abs(i(vxor2))
  if current > const.xor2_static
    let const.xor2_static = current
  end
  let current = abs(i(vha))
  if current > const.ha_static
    let const.ha_static = current
  end
  let current = abs(i(vfa))
  if current > const.fa_static
    let const.fa_static = current
  end
  destroy
  let const.slot = const.slot + 1
end

* transfer curves, each input swept up and down in every state of the others
* Every point of a sweep starts from the solution before it, so a latch keeps
* its state and the two directions part where it has hysteresis.
let down = -step
let slot = 0
repeat 12
  let level = const.xor2_a_level[const.slot] * supply
  alter vxor2_a_level dc = $&level
  let swept = const.xor2_a_swept[const.slot]
  let ohms = swept * short + (1 - swept) * open
  alter rxor2_a_swept = $&ohms
  let ohms = (1 - swept) * short + swept * open
  alter rxor2_a_held = $&ohms
  let level = const.xor2_b_level[const.slot] * supply
  alter vxor2_b_level dc = $&level
  let swept = const.xor2_b_swept[const.slot]
  let ohms = swept * short + (1 - swept) * open
  alter rxor2_b_swept = $&ohms
  let ohms = (1 - swept) * short + swept * open
  alter rxor2_b_held = $&ohms
  let level = const.ha_a_level[const.slot] * supply
  alter vha_a_level dc = $&level
  let swept = const.ha_a_swept[const.slot]
  let ohms = swept * short + (1 - swept) * open
  alter rha_a_swept = $&ohms
  let ohms = (1 - swept) * short + swept * open
  alter rha_a_held = $&ohms
  let level = const.ha_b_level[const.slot] * supply
  alter vha_b_level dc = $&level
  let swept = const.ha_b_swept[const.slot]
  let ohms = swept * short + (1 - swept) * open
  alter rha_b_swept = $&ohms
  let ohms = (1 - swept) * short + swept * open
  alter rha_b_held = $&ohms
  let level = const.fa_a_level[const.slot] * supply
  alter vfa_a_level dc = $&level
  let swept = const.fa_a_swept[const.slot]
  let ohms = swept * short + (1 - swept) * open
  alter rfa_a_swept = $&ohms
  let ohms = (1 - swept) * short + swept * open
  alter rfa_a_held = $&ohms
  let level = const.fa_b_level[const.slot] * supply
  alter vfa_b_level dc = $&level
  let swept = const.fa_b_swept[const.slot]
  let ohms = swept * short + (1 - swept) * open
  alter rfa_b_swept = $&ohms
  let ohms = (1 - swept) * short + swept * open
  alter rfa_b_held = $&ohms
  let level = const.fa_cin_level[const.slot] * supply
  alter vfa_cin_level dc = $&level
  let swept = const.fa_cin_swept[const.slot]
  let ohms = swept * short + (1 - swept) * open
  alter rfa_cin_swept = $&ohms
  let ohms = (1 - swept) * short + swept * open
  alter rfa_cin_held = $&ohms
  let index = const.slot + 1
  dc vsweep 0 $&supply $&step
  if const.slot < 4
    wrdata curve_xor2_{$xor2_curves[$&index]}_up.txt v(xor2_x)
  end
  if const.slot < 4
    wrdata curve_ha_{$ha_curves[$&index]}_up.txt v(ha_cout) v(ha_sum)
  end
  if const.slot < 12
    wrdata curve_fa_{$fa_curves[$&index]}_up.txt v(fa_cout) v(fa_sum)
  end
  destroy
  dc vsweep $&supply 0 $&down
  if const.slot < 4
    wrdata curve_xor2_{$xor2_curves[$&index]}_down.txt v(xor2_x)
  end
  if const.slot < 4
    wrdata curve_ha_{$ha_curves[$&index]}_down.txt v(ha_cout) v(ha_sum)
  end
  if const.slot < 12
    wrdata curve_fa_{$fa_curves[$&index]}_down.txt v(fa_cout) v(fa_sum)
  end
  destroy
  let const.slot = const.slot + 1
end

* ---- figures ----------------------------------------------------------------

* divided by the transistor count of each schematic
setplot const
let xor2_static_per_device = xor2_static / 16
let ha_static_per_device = ha_static / 20
let fa_static_per_device = fa_static / 34
print xor2_static_per_device
print ha_static_per_device
print fa_static_per_device
.endc

.end
