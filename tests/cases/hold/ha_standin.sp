etm_ha_1 stand-in whose held COUT pulses once, for the hold script
* ----------------------------------------------------------------------------
* ha_standin.sp: behavioural etm_ha_1 with one known COUT pulse
* ----------------------------------------------------------------------------

* COUT and SUM follow the function of etm_ha_1 through 10 kohm into the
* 8 fF loads, so each settles with a time constant of 80 ps. The global
* source glitch lifts the COUT drive to VDD from 1.125 to 1.325 ns, starting
* 100 ps after B crosses VDD/2 on its rise from A = B = 0, so the last
* crossing of COUT is known by hand. The inputs are ideal 50 ps ramps.
.param window = 1n
.global glitch

.subckt etm_ha_1 a b vgnd vnb vpb vpwr cout sum
Bcout  cout_drive  0     V = 1.8 * ((v(a) > 0.9) && (v(b) > 0.9)) + v(glitch)
Rcout  cout_drive  cout  10k
Bsum   sum_drive   0     V = 1.8 * ((v(a) > 0.9) != (v(b) > 0.9))
Rsum   sum_drive   sum   10k
.ends

Vdd      vdd     0  1.8
Vglitch  glitch  0  pwl(0 0 1.1245n 0 1.1255n 1.8 1.3245n 1.8 1.3255n 0)

* states (A B), one window each
*   00 01 00 10 11 01 11 10 00
Vha_8f_a  ha_8f_a  0  pwl(0 0 3n 0 3.05n 1.8 5n 1.8 5.05n 0 6n 0 6.05n 1.8 8n 1.8 8.05n 0)
Vha_8f_b  ha_8f_b  0  pwl(0 0 1n 0 1.05n 1.8 2n 1.8 2.05n 0 4n 0 4.05n 1.8 7n 1.8 7.05n 0)

Xha_8f       ha_8f_a ha_8f_b 0 0 vdd vdd ha_8f_cout ha_8f_sum  etm_ha_1
Cha_8f_cout  ha_8f_cout  0  8f
Cha_8f_sum   ha_8f_sum   0  8f

* the step limit of benches/hold/hold.sp
.control
set wr_singlescale
set wr_vecnames
tran 2p 9n 0 10p
wrdata hold_ha_8f.txt v(ha_8f_a) v(ha_8f_b) v(ha_8f_cout) v(ha_8f_sum)
.endc

.end
