Restore proof: static current and transfer curves of the CPL cells
* ----------------------------------------------------------------------------
* dc.sp: CPL static current and swept transfer curves
* ----------------------------------------------------------------------------

* ---- supplies and inputs ----------------------------------------------------

* Every cell has its own supply source, so that its current is read alone.
Vxor2  vdd_xor2  0  {vdd}
Vha    vdd_ha    0  {vdd}
Vfa    vdd_fa    0  {vdd}

Va     a  0  0
Vb     b  0  0
Vc     c  0  0

* ---- cells ------------------------------------------------------------------

* A cell joins by its supply source, its instance, its outputs in the list
* of written vectors and its static-current lines. The noise-margin script
* finds the cell's pins from the instance line, so its nodes keep the names
* a, b and c for the inputs.
Xxor2  a b 0 0 vdd_xor2 vdd_xor2 xor2_x          etm_xor2_1
Xha    a b 0 0 vdd_ha vdd_ha ha_cout ha_sum      etm_ha_1
Xfa    a b c 0 0 vdd_fa vdd_fa fa_cout fa_sum    etm_fa_1

.csparam supply = {vdd}
.csparam step   = 5m

* ---- runs -------------------------------------------------------------------

.control
set outputs = ( v(xor2_x) v(ha_cout) v(ha_sum) v(fa_cout) v(fa_sum) )
set wr_singlescale
set wr_vecnames

* static current, one operating point in each input state
setplot const
let xor2_static = 0
let ha_static   = 0
let fa_static   = 0
foreach level_a 0 1
  foreach level_b 0 1
    foreach level_c 0 1
      let level = $level_a * supply
      alter va dc = $&level
      let level = $level_b * supply
      alter vb dc = $&level
      let level = $level_c * supply
      alter vc dc = $&level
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
    end
  end
end

* transfer curves, each input swept up and down in every state of the others
* Every point of a sweep starts from the solution before it, so a latch keeps
* its state and the two directions part where it has hysteresis.
set swept  = ( a b c )
set first  = ( b a a )
set second = ( c c b )
let down = -step
let sweep = 1
repeat 3
  set input = $swept[$&sweep]
  set one = $first[$&sweep]
  set two = $second[$&sweep]
  foreach level_one 0 1
    foreach level_two 0 1
      let level = $level_one * supply
      alter v{$one} dc = $&level
      let level = $level_two * supply
      alter v{$two} dc = $&level
      set side = {$one}{$level_one}{$two}{$level_two}
      dc v{$input} 0 $&supply $&step
      wrdata curve_{$input}_{$side}_up.txt $outputs
      destroy
      dc v{$input} $&supply 0 $&down
      wrdata curve_{$input}_{$side}_down.txt $outputs
      destroy
    end
  end
  let sweep = sweep + 1
end

* ---- figures ----------------------------------------------------------------

* divided by the transistor count of each schematic
setplot const
let xor2_static_per_device = xor2_static / 16
let ha_static_per_device   = ha_static / 20
let fa_static_per_device   = fa_static / 34
print xor2_static_per_device
print ha_static_per_device
print fa_static_per_device
.endc

.end
