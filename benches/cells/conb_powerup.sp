Power-up of etm_conb_1 from a forced wrong state and from supply ramps
* ----------------------------------------------------------------------------
* conb_powerup.sp: etm_conb_1 outputs after release and supply ramps
* ----------------------------------------------------------------------------

* ---- timing -----------------------------------------------------------------

* A 10 ns ramp is faster than a supply behind its package and decoupling can
* rise, so it couples the most charge into the held nodes and the outputs.
* A 100 us ramp stands for the soft start of a regulator, and it keeps the
* devices in weak inversion for longest while VDD is low.
.param ramp_fast = 10n
.param ramp_slow = 100u

* The outputs are judged in the last 10 ns before 1 us after VDD reaches its
* level, which is shorter than a usual power-on reset.
.param settle    = 1u
.param window    = 10n
.param heavy     = 20f

* ---- supplies ---------------------------------------------------------------

Vrelease  vdd_release  0  {vdd}
Vfast     vdd_fast     0  pwl(0 0 {ramp_fast} {vdd})
Vslow     vdd_slow     0  pwl(0 0 {ramp_slow} {vdd})

* ---- cells ------------------------------------------------------------------

Xrelease        0 0 vdd_release vdd_release  release_hi        release_lo        etm_conb_1
Xrelease_heavy  0 0 vdd_release vdd_release  release_heavy_hi  release_heavy_lo  etm_conb_1
Xfast           0 0 vdd_fast    vdd_fast     fast_hi           fast_lo           etm_conb_1
Xfast_heavy     0 0 vdd_fast    vdd_fast     fast_heavy_hi     fast_heavy_lo     etm_conb_1
Xslow           0 0 vdd_slow    vdd_slow     slow_hi           slow_lo           etm_conb_1
Xslow_heavy     0 0 vdd_slow    vdd_slow     slow_heavy_hi     slow_heavy_lo     etm_conb_1

* ---- loads ------------------------------------------------------------------

* four etm_inv_1 inputs on every output
Xrelease_hi_load        release_hi        0 0 vdd_release vdd_release  release_hi_y        etm_inv_1  m=4
Xrelease_lo_load        release_lo        0 0 vdd_release vdd_release  release_lo_y        etm_inv_1  m=4
Xrelease_heavy_hi_load  release_heavy_hi  0 0 vdd_release vdd_release  release_heavy_hi_y  etm_inv_1  m=4
Xrelease_heavy_lo_load  release_heavy_lo  0 0 vdd_release vdd_release  release_heavy_lo_y  etm_inv_1  m=4
Xfast_hi_load           fast_hi           0 0 vdd_fast    vdd_fast     fast_hi_y           etm_inv_1  m=4
Xfast_lo_load           fast_lo           0 0 vdd_fast    vdd_fast     fast_lo_y           etm_inv_1  m=4
Xfast_heavy_hi_load     fast_heavy_hi     0 0 vdd_fast    vdd_fast     fast_heavy_hi_y     etm_inv_1  m=4
Xfast_heavy_lo_load     fast_heavy_lo     0 0 vdd_fast    vdd_fast     fast_heavy_lo_y     etm_inv_1  m=4
Xslow_hi_load           slow_hi           0 0 vdd_slow    vdd_slow     slow_hi_y           etm_inv_1  m=4
Xslow_lo_load           slow_lo           0 0 vdd_slow    vdd_slow     slow_lo_y           etm_inv_1  m=4
Xslow_heavy_hi_load     slow_heavy_hi     0 0 vdd_slow    vdd_slow     slow_heavy_hi_y     etm_inv_1  m=4
Xslow_heavy_lo_load     slow_heavy_lo     0 0 vdd_slow    vdd_slow     slow_heavy_lo_y     etm_inv_1  m=4

* The heavy load goes to the rail that opposes each output, VGND on HI and
* VDD on LO, so that a ramp drags the output away from its own rail.
Crelease_heavy_hi  release_heavy_hi  0            {heavy}
Crelease_heavy_lo  release_heavy_lo  vdd_release  {heavy}
Cfast_heavy_hi     fast_heavy_hi     0            {heavy}
Cfast_heavy_lo     fast_heavy_lo     vdd_fast     {heavy}
Cslow_heavy_hi     slow_heavy_hi     0            {heavy}
Cslow_heavy_lo     slow_heavy_lo     vdd_slow     {heavy}

* ---- wrong start ------------------------------------------------------------

* With VDD present, hold_l, hold_h and both outputs start at the wrong rail
* and are released at 0. The ramped cells start with every node at 0 V,
* because no node can stand above a supply that is not yet there.
.ic v(xrelease.hold_l)={vdd}        v(xrelease.hold_h)=0        v(release_hi)=0        v(release_lo)={vdd}
.ic v(xrelease_heavy.hold_l)={vdd}  v(xrelease_heavy.hold_h)=0  v(release_heavy_hi)=0  v(release_heavy_lo)={vdd}

* ---- judging windows --------------------------------------------------------

Vjudge_release  judge_release  0  pwl(0 0 {settle-window} 0 {settle-window+1p} 1 {settle} 1 {settle+1p} 0)
Vjudge_fast     judge_fast     0  pwl(0 0 {ramp_fast+settle-window} 0 {ramp_fast+settle-window+1p} 1
+                                      {ramp_fast+settle} 1 {ramp_fast+settle+1p} 0)
Vjudge_slow     judge_slow     0  pwl(0 0 {ramp_slow+settle-window} 0 {ramp_slow+settle-window+1p} 1
+                                      {ramp_slow+settle} 1)

* ---- errors -----------------------------------------------------------------

* distance of each output from its rail, as a share of the final VDD
Brelease_hi_error        release_hi_error        0  V = abs({vdd} - v(release_hi)) / {vdd}
Brelease_lo_error        release_lo_error        0  V = abs(v(release_lo)) / {vdd}
Brelease_heavy_hi_error  release_heavy_hi_error  0  V = abs({vdd} - v(release_heavy_hi)) / {vdd}
Brelease_heavy_lo_error  release_heavy_lo_error  0  V = abs(v(release_heavy_lo)) / {vdd}
Bfast_hi_error           fast_hi_error           0  V = abs({vdd} - v(fast_hi)) / {vdd}
Bfast_lo_error           fast_lo_error           0  V = abs(v(fast_lo)) / {vdd}
Bfast_heavy_hi_error     fast_heavy_hi_error     0  V = abs({vdd} - v(fast_heavy_hi)) / {vdd}
Bfast_heavy_lo_error     fast_heavy_lo_error     0  V = abs(v(fast_heavy_lo)) / {vdd}
Bslow_hi_error           slow_hi_error           0  V = abs({vdd} - v(slow_hi)) / {vdd}
Bslow_lo_error           slow_lo_error           0  V = abs(v(slow_lo)) / {vdd}
Bslow_heavy_hi_error     slow_heavy_hi_error     0  V = abs({vdd} - v(slow_heavy_hi)) / {vdd}
Bslow_heavy_lo_error     slow_heavy_lo_error     0  V = abs(v(slow_heavy_lo)) / {vdd}

* judged errors, 0 outside the windows
Bhi_error  hi_error  0  V = max(max(v(judge_release) * max(v(release_hi_error), v(release_heavy_hi_error)),
+                                   v(judge_fast) * max(v(fast_hi_error), v(fast_heavy_hi_error))),
+                               v(judge_slow) * max(v(slow_hi_error), v(slow_heavy_hi_error)))
Blo_error  lo_error  0  V = max(max(v(judge_release) * max(v(release_lo_error), v(release_heavy_lo_error)),
+                                   v(judge_fast) * max(v(fast_lo_error), v(fast_heavy_lo_error))),
+                               v(judge_slow) * max(v(slow_lo_error), v(slow_heavy_lo_error)))

* worst output of each case
Brelease_error  release_error  0  V = max(max(v(release_hi_error), v(release_lo_error)),
+                                         max(v(release_heavy_hi_error), v(release_heavy_lo_error)))
Bfast_error     fast_error     0  V = max(max(v(fast_hi_error), v(fast_lo_error)),
+                                         max(v(fast_heavy_hi_error), v(fast_heavy_lo_error)))
Bslow_error     slow_error     0  V = max(max(v(slow_hi_error), v(slow_lo_error)),
+                                         max(v(slow_heavy_hi_error), v(slow_heavy_lo_error)))

* LO of the ramped cells
Blo_ramp   lo_ramp   0  V = max(max(v(fast_lo), v(fast_heavy_lo)), max(v(slow_lo), v(slow_heavy_lo))) / {vdd}

* ---- figures ----------------------------------------------------------------

* At the default reltol the outputs wander by a tenth of a millivolt at 1 us,
* which would be read as their error, so the run is held to 1e-5.
.option reltol=1e-5

* The breakpoints of this pulse train hold the step to 10 ns from 20 ns to
* 1.1 us, where hold_l decays and the release and fast cases are judged. The
* flat 100 us of the slow ramp then take steps of up to 500 ns, which cuts the
* run time by more than half. The first 20 ns stay free of breakpoints,
* because each one drops the integration to first order, and there that moved
* the release settle time at ss by 0.16 %.
Vpace  pace  0  pulse(0 1 20n 4n 4n 1n 10n 109)
.tran 1p {ramp_slow+settle} 0 500n

.meas tran conb_hi_low_error   max v(hi_error)
.meas tran conb_lo_high_error  max v(lo_error)

* settle time from VDD at 90 %
* HI starts at 0 V in every case, so each case error falls through 0.1 at
* least once. The lag of the slow ramp is below the tolerance and can come
* out negative, so it is held at 0 or above.
.meas tran release_settle  when v(release_error)=0.1 fall=last
.meas tran fast_settle     when v(fast_error)=0.1    fall=last
.meas tran slow_settle     when v(slow_error)=0.1    fall=last
.meas tran fast_late       param='fast_settle - 0.9 * ramp_fast'
.meas tran slow_late       param='max(slow_settle - 0.9 * ramp_slow, 0)'
.meas tran conb_settle_ns  param='1e9 * max(max(release_settle, fast_late), slow_late)'

* highest LO during the ramps, as a share of the final VDD
.meas tran conb_lo_ramp_peak  max v(lo_ramp)

* hold_l after release
.meas tran conb_hold_l_100ns  find v(xrelease.hold_l) at=100n
.meas tran conb_hold_l_1us    find v(xrelease.hold_l) at=1u

.end
