Restore proof: settle of the CPL cells after every single-input transition
* ----------------------------------------------------------------------------
* settle.sp: CPL outputs after every single-input transition
* ----------------------------------------------------------------------------

* Written by benches/restore/generate.py from the cell specs. Edit the
* generator and run it again, never this deck.

* ---- sequence ---------------------------------------------------------------

* Each cell has its own inputs and walks every directed edge of their
* cube once, one edge a window, so every single-input transition from
* every input state is seen. A cell whose walk is shorter than the
* longest holds state 0 to the end of the run.
*
* A window is the settle time allowed after an edge, and the outputs are
* judged in its last 30 ps. Input edges take 100 ps from rail to rail.
.param window = 2n
.param edge   = 100p
.param load   = 10f

* KLU gives the same solution as the default solver in about half the
* time on the extracted RC networks.
.option klu

* ---- supply and strobe ------------------------------------------------------

Vdd  vdd  0  {vdd}

* The strobe is 1 for 20 ps ending 10 ps before each edge and at the end of
* the run, so an error node is the distance from the expected rail there and
* 0 elsewhere.
Vstrobe strobe 0 pulse(0 1 {window-30p} 1p 1p 20p {window})

* ---- cells ------------------------------------------------------------------

* Each output carries about four etm_inv_1 inputs. Its error node is the
* distance from the rail that the cell's function gives, as a share of VDD.

* ---- etm_xor2_1 -------------------------------------------------------------

* states (A B), one window each
*   00 01 00 10 11 01 11 10 00

Vxor2_a            xor2_a           0  pwl(0 0
+                {3*window} 0 {3*window+edge} {vdd} {5*window} {vdd} {5*window+edge} 0
+                {6*window} 0 {6*window+edge} {vdd} {8*window} {vdd} {8*window+edge} 0)
Vxor2_b            xor2_b           0  pwl(0 0
+                {1*window} 0 {1*window+edge} {vdd} {2*window} {vdd} {2*window+edge} 0
+                {4*window} 0 {4*window+edge} {vdd} {7*window} {vdd} {7*window+edge} 0)

Bxor2_a_level      xor2_a_level     0  V = v(xor2_a) > {vdd/2}
Bxor2_b_level      xor2_b_level     0  V = v(xor2_b) > {vdd/2}

Xxor2  xor2_a xor2_b 0 0 vdd vdd xor2_x  etm_xor2_1
Cxor2_x            xor2_x           0  {load}
Bxor2_x_error      xor2_x_error     0  V = v(strobe) * abs(v(xor2_x) / {vdd} - (v(xor2_a_level) != v(xor2_b_level)))

* ---- etm_ha_1 ---------------------------------------------------------------

* states (A B), one window each
*   00 01 00 10 11 01 11 10 00

Vha_a              ha_a             0  pwl(0 0
+                {3*window} 0 {3*window+edge} {vdd} {5*window} {vdd} {5*window+edge} 0
+                {6*window} 0 {6*window+edge} {vdd} {8*window} {vdd} {8*window+edge} 0)
Vha_b              ha_b             0  pwl(0 0
+                {1*window} 0 {1*window+edge} {vdd} {2*window} {vdd} {2*window+edge} 0
+                {4*window} 0 {4*window+edge} {vdd} {7*window} {vdd} {7*window+edge} 0)

Bha_a_level        ha_a_level       0  V = v(ha_a) > {vdd/2}
Bha_b_level        ha_b_level       0  V = v(ha_b) > {vdd/2}

Xha  ha_a ha_b 0 0 vdd vdd ha_cout ha_sum  etm_ha_1
Cha_cout           ha_cout          0  {load}
Cha_sum            ha_sum           0  {load}
Bha_cout_error     ha_cout_error    0  V = v(strobe) * abs(v(ha_cout) / {vdd} - (v(ha_a_level) && v(ha_b_level)))
Bha_sum_error      ha_sum_error     0  V = v(strobe) * abs(v(ha_sum) / {vdd} - (v(ha_a_level) != v(ha_b_level)))

* ---- etm_fa_1 ---------------------------------------------------------------

* states (A B CIN), one window each
*   000 001 000 010 011 010 000 100 101 100 110 111
*   101 111 011 001 101 001 011 111 110 010 110 100
*   000

Vfa_a              fa_a             0  pwl(0 0
+                {7*window} 0 {7*window+edge} {vdd} {14*window} {vdd} {14*window+edge} 0
+                {16*window} 0 {16*window+edge} {vdd} {17*window} {vdd} {17*window+edge} 0
+                {19*window} 0 {19*window+edge} {vdd} {21*window} {vdd} {21*window+edge} 0
+                {22*window} 0 {22*window+edge} {vdd} {24*window} {vdd} {24*window+edge} 0)
Vfa_b              fa_b             0  pwl(0 0
+                {3*window} 0 {3*window+edge} {vdd} {6*window} {vdd} {6*window+edge} 0
+                {10*window} 0 {10*window+edge} {vdd} {12*window} {vdd} {12*window+edge} 0
+                {13*window} 0 {13*window+edge} {vdd} {15*window} {vdd} {15*window+edge} 0
+                {18*window} 0 {18*window+edge} {vdd} {23*window} {vdd} {23*window+edge} 0)
Vfa_cin            fa_cin           0  pwl(0 0
+                {1*window} 0 {1*window+edge} {vdd} {2*window} {vdd} {2*window+edge} 0
+                {4*window} 0 {4*window+edge} {vdd} {5*window} {vdd} {5*window+edge} 0
+                {8*window} 0 {8*window+edge} {vdd} {9*window} {vdd} {9*window+edge} 0
+                {11*window} 0 {11*window+edge} {vdd} {20*window} {vdd} {20*window+edge} 0)

Bfa_a_level        fa_a_level       0  V = v(fa_a) > {vdd/2}
Bfa_b_level        fa_b_level       0  V = v(fa_b) > {vdd/2}
Bfa_cin_level      fa_cin_level     0  V = v(fa_cin) > {vdd/2}

Xfa  fa_a fa_b fa_cin 0 0 vdd vdd fa_cout fa_sum  etm_fa_1
Cfa_cout           fa_cout          0  {load}
Cfa_sum            fa_sum           0  {load}
Bfa_cout_error     fa_cout_error    0  V = v(strobe) * abs(v(fa_cout) / {vdd} - ((v(fa_a_level) && v(fa_b_level)) || (v(fa_a_level) && v(fa_cin_level)) || (v(fa_b_level) && v(fa_cin_level))))
Bfa_sum_error      fa_sum_error     0  V = v(strobe) * abs(v(fa_sum) / {vdd} - ((v(fa_a_level) != v(fa_b_level)) != v(fa_cin_level)))

* ---- figures ----------------------------------------------------------------

.tran 2p {25*window} 0 20p

.meas tran xor2_x_settle_error        max v(xor2_x_error)
.meas tran ha_cout_settle_error       max v(ha_cout_error)
.meas tran ha_sum_settle_error        max v(ha_sum_error)
.meas tran fa_cout_settle_error       max v(fa_cout_error)
.meas tran fa_sum_settle_error        max v(fa_sum_error)

.end
