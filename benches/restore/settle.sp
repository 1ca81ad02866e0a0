Restore proof: settle of the CPL cells after every single-input transition
* ----------------------------------------------------------------------------
* settle.sp: CPL outputs after every single-input transition
* ----------------------------------------------------------------------------

* ---- sequence ---------------------------------------------------------------

* The inputs a, b and c walk every directed edge of the 3-cube once, so every
* cell on two or three of them sees each single-input transition from each
* input state. States (a b c), one window each:
*   000 001 000 010 011 010 000 100 101 100 110 111 101
*   111 011 001 101 001 011 111 110 010 110 100 000
* A cell that ignores c holds its output through the c edges.
*
* A window is the settle time allowed after an edge, and the outputs are
* judged in its last 30 ps. Input edges take 100 ps from rail to rail.
.param window = 2n
.param edge   = 100p
.param load   = 10f

* ---- supply and inputs ------------------------------------------------------

Vdd  vdd  0  {vdd}

Va   a    0  pwl(0 0
+               {7*window}  0      {7*window+edge}  {vdd}  {14*window} {vdd}  {14*window+edge} 0
+               {16*window} 0      {16*window+edge} {vdd}  {17*window} {vdd}  {17*window+edge} 0
+               {19*window} 0      {19*window+edge} {vdd}  {21*window} {vdd}  {21*window+edge} 0
+               {22*window} 0      {22*window+edge} {vdd}  {24*window} {vdd}  {24*window+edge} 0)
Vb   b    0  pwl(0 0
+               {3*window}  0      {3*window+edge}  {vdd}  {6*window}  {vdd}  {6*window+edge}  0
+               {10*window} 0      {10*window+edge} {vdd}  {12*window} {vdd}  {12*window+edge} 0
+               {13*window} 0      {13*window+edge} {vdd}  {15*window} {vdd}  {15*window+edge} 0
+               {18*window} 0      {18*window+edge} {vdd}  {23*window} {vdd}  {23*window+edge} 0)
Vc   c    0  pwl(0 0
+               {1*window}  0      {1*window+edge}  {vdd}  {2*window}  {vdd}  {2*window+edge}  0
+               {4*window}  0      {4*window+edge}  {vdd}  {5*window}  {vdd}  {5*window+edge}  0
+               {8*window}  0      {8*window+edge}  {vdd}  {9*window}  {vdd}  {9*window+edge}  0
+               {11*window} 0      {11*window+edge} {vdd}  {20*window} {vdd}  {20*window+edge} 0)

* The strobe is 1 for 20 ps ending 10 ps before each edge and at the end of
* the run, so an error node is the distance from the expected rail there and
* 0 elsewhere.
Vstrobe strobe 0 pulse(0 1 {window-30p} 1p 1p 20p {window})

* ---- input levels -----------------------------------------------------------

* 0 or 1 away from the edges; lc serves the three-input cells

Bla  la   0  V = v(a) > {vdd/2}
Blb  lb   0  V = v(b) > {vdd/2}
Blc  lc   0  V = v(c) > {vdd/2}

* ---- cells ------------------------------------------------------------------

* Each output carries about four etm_inv_1 inputs. Its error node is the
* distance from the rail that the cell's function gives, as a share of VDD.
Xxor2    a b 0 0 vdd vdd xor2_x          etm_xor2_1
Cxor2_x  xor2_x  0  {load}
Bxor2_x  xor2_x_error  0  V = v(strobe) * abs(v(xor2_x) / {vdd} - (v(la) != v(lb)))

Xha      a b 0 0 vdd vdd ha_cout ha_sum  etm_ha_1
Cha_sum  ha_sum   0  {load}
Cha_cout ha_cout  0  {load}
Bha_sum  ha_sum_error   0  V = v(strobe) * abs(v(ha_sum) / {vdd} - (v(la) != v(lb)))
Bha_cout ha_cout_error  0  V = v(strobe) * abs(v(ha_cout) / {vdd} - (v(la) && v(lb)))

Xfa      a b c 0 0 vdd vdd fa_cout fa_sum  etm_fa_1
Cfa_sum  fa_sum   0  {load}
Cfa_cout fa_cout  0  {load}
Bfa_sum  fa_sum_error   0  V = v(strobe) * abs(v(fa_sum) / {vdd} - ((v(la) != v(lb)) != v(lc)))
Bfa_cout fa_cout_error  0  V = v(strobe) * abs(v(fa_cout) / {vdd} - ((v(la) && v(lb)) || (v(la) && v(lc)) || (v(lb) && v(lc))))

* ---- figures ----------------------------------------------------------------

.tran 2p {25*window} 0 20p

.meas tran xor2_x_settle_error   max v(xor2_x_error)
.meas tran ha_sum_settle_error   max v(ha_sum_error)
.meas tran ha_cout_settle_error  max v(ha_cout_error)
.meas tran fa_sum_settle_error   max v(fa_sum_error)
.meas tran fa_cout_settle_error  max v(fa_cout_error)

.end
