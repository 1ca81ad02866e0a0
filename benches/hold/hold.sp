Hold glitch: held CPL outputs on every single-input transition
* ----------------------------------------------------------------------------
* hold.sp: CPL outputs that hold on single-input transitions
* ----------------------------------------------------------------------------

* Written by benches/hold/generate.py from the cell specs. Edit the
* generator and run it again, never this deck.

* ---- sequence ---------------------------------------------------------------

* Each cell has three copies, one for each load, and every input of
* every copy has its own source and two etm_inv_1 in series, so each
* driver sees that copy's pin alone. Every copy walks every directed
* edge of the cube of its inputs once, one edge a window, and a cell
* whose walk is shorter than the longest holds state 0 to the end.
* python -m etchmargin.hold reads the waveforms that the control block
* writes, and the window and the loads from this deck.
.param window = 3n
.param edge   = 100p
.csparam stop = {25*window}

* KLU gives the same solution as the default solver in about half the
* time on the extracted RC networks.
.option klu

* ---- supply -----------------------------------------------------------------

Vdd  vdd  0  {vdd}

* ---- cells ------------------------------------------------------------------

* ---- etm_xor2_1 -------------------------------------------------------------

* states (A B), one window each
*   00 01 00 10 11 01 11 10 00

* 0.5 fF on each output

Vxor2_0p5f_a_source xor2_0p5f_a_source 0  pwl(0 0
+                {3*window} 0 {3*window+edge} {vdd} {5*window} {vdd} {5*window+edge} 0
+                {6*window} 0 {6*window+edge} {vdd} {8*window} {vdd} {8*window+edge} 0)
Xxor2_0p5f_a_first  xor2_0p5f_a_source 0 0 vdd vdd xor2_0p5f_a_middle  etm_inv_1
Xxor2_0p5f_a_second  xor2_0p5f_a_middle 0 0 vdd vdd xor2_0p5f_a  etm_inv_1
Vxor2_0p5f_b_source xor2_0p5f_b_source 0  pwl(0 0
+                {1*window} 0 {1*window+edge} {vdd} {2*window} {vdd} {2*window+edge} 0
+                {4*window} 0 {4*window+edge} {vdd} {7*window} {vdd} {7*window+edge} 0)
Xxor2_0p5f_b_first  xor2_0p5f_b_source 0 0 vdd vdd xor2_0p5f_b_middle  etm_inv_1
Xxor2_0p5f_b_second  xor2_0p5f_b_middle 0 0 vdd vdd xor2_0p5f_b  etm_inv_1
Xxor2_0p5f  xor2_0p5f_a xor2_0p5f_b 0 0 vdd vdd xor2_0p5f_x  etm_xor2_1
Cxor2_0p5f_x       xor2_0p5f_x      0  0.5f

* 2 fF on each output

Vxor2_2f_a_source  xor2_2f_a_source 0  pwl(0 0
+                {3*window} 0 {3*window+edge} {vdd} {5*window} {vdd} {5*window+edge} 0
+                {6*window} 0 {6*window+edge} {vdd} {8*window} {vdd} {8*window+edge} 0)
Xxor2_2f_a_first  xor2_2f_a_source 0 0 vdd vdd xor2_2f_a_middle  etm_inv_1
Xxor2_2f_a_second  xor2_2f_a_middle 0 0 vdd vdd xor2_2f_a  etm_inv_1
Vxor2_2f_b_source  xor2_2f_b_source 0  pwl(0 0
+                {1*window} 0 {1*window+edge} {vdd} {2*window} {vdd} {2*window+edge} 0
+                {4*window} 0 {4*window+edge} {vdd} {7*window} {vdd} {7*window+edge} 0)
Xxor2_2f_b_first  xor2_2f_b_source 0 0 vdd vdd xor2_2f_b_middle  etm_inv_1
Xxor2_2f_b_second  xor2_2f_b_middle 0 0 vdd vdd xor2_2f_b  etm_inv_1
Xxor2_2f  xor2_2f_a xor2_2f_b 0 0 vdd vdd xor2_2f_x  etm_xor2_1
Cxor2_2f_x         xor2_2f_x        0  2f

* 8 fF on each output

Vxor2_8f_a_source  xor2_8f_a_source 0  pwl(0 0
+                {3*window} 0 {3*window+edge} {vdd} {5*window} {vdd} {5*window+edge} 0
+                {6*window} 0 {6*window+edge} {vdd} {8*window} {vdd} {8*window+edge} 0)
Xxor2_8f_a_first  xor2_8f_a_source 0 0 vdd vdd xor2_8f_a_middle  etm_inv_1
Xxor2_8f_a_second  xor2_8f_a_middle 0 0 vdd vdd xor2_8f_a  etm_inv_1
Vxor2_8f_b_source  xor2_8f_b_source 0  pwl(0 0
+                {1*window} 0 {1*window+edge} {vdd} {2*window} {vdd} {2*window+edge} 0
+                {4*window} 0 {4*window+edge} {vdd} {7*window} {vdd} {7*window+edge} 0)
Xxor2_8f_b_first  xor2_8f_b_source 0 0 vdd vdd xor2_8f_b_middle  etm_inv_1
Xxor2_8f_b_second  xor2_8f_b_middle 0 0 vdd vdd xor2_8f_b  etm_inv_1
Xxor2_8f  xor2_8f_a xor2_8f_b 0 0 vdd vdd xor2_8f_x  etm_xor2_1
Cxor2_8f_x         xor2_8f_x        0  8f

* ---- etm_ha_1 ---------------------------------------------------------------

* states (A B), one window each
*   00 01 00 10 11 01 11 10 00

* 0.5 fF on each output

Vha_0p5f_a_source  ha_0p5f_a_source 0  pwl(0 0
+                {3*window} 0 {3*window+edge} {vdd} {5*window} {vdd} {5*window+edge} 0
+                {6*window} 0 {6*window+edge} {vdd} {8*window} {vdd} {8*window+edge} 0)
Xha_0p5f_a_first  ha_0p5f_a_source 0 0 vdd vdd ha_0p5f_a_middle  etm_inv_1
Xha_0p5f_a_second  ha_0p5f_a_middle 0 0 vdd vdd ha_0p5f_a  etm_inv_1
Vha_0p5f_b_source  ha_0p5f_b_source 0  pwl(0 0
+                {1*window} 0 {1*window+edge} {vdd} {2*window} {vdd} {2*window+edge} 0
+                {4*window} 0 {4*window+edge} {vdd} {7*window} {vdd} {7*window+edge} 0)
Xha_0p5f_b_first  ha_0p5f_b_source 0 0 vdd vdd ha_0p5f_b_middle  etm_inv_1
Xha_0p5f_b_second  ha_0p5f_b_middle 0 0 vdd vdd ha_0p5f_b  etm_inv_1
Xha_0p5f  ha_0p5f_a ha_0p5f_b 0 0 vdd vdd ha_0p5f_cout ha_0p5f_sum  etm_ha_1
Cha_0p5f_cout      ha_0p5f_cout     0  0.5f
Cha_0p5f_sum       ha_0p5f_sum      0  0.5f

* 2 fF on each output

Vha_2f_a_source    ha_2f_a_source   0  pwl(0 0
+                {3*window} 0 {3*window+edge} {vdd} {5*window} {vdd} {5*window+edge} 0
+                {6*window} 0 {6*window+edge} {vdd} {8*window} {vdd} {8*window+edge} 0)
Xha_2f_a_first  ha_2f_a_source 0 0 vdd vdd ha_2f_a_middle  etm_inv_1
Xha_2f_a_second  ha_2f_a_middle 0 0 vdd vdd ha_2f_a  etm_inv_1
Vha_2f_b_source    ha_2f_b_source   0  pwl(0 0
+                {1*window} 0 {1*window+edge} {vdd} {2*window} {vdd} {2*window+edge} 0
+                {4*window} 0 {4*window+edge} {vdd} {7*window} {vdd} {7*window+edge} 0)
Xha_2f_b_first  ha_2f_b_source 0 0 vdd vdd ha_2f_b_middle  etm_inv_1
Xha_2f_b_second  ha_2f_b_middle 0 0 vdd vdd ha_2f_b  etm_inv_1
Xha_2f  ha_2f_a ha_2f_b 0 0 vdd vdd ha_2f_cout ha_2f_sum  etm_ha_1
Cha_2f_cout        ha_2f_cout       0  2f
Cha_2f_sum         ha_2f_sum        0  2f

* 8 fF on each output

Vha_8f_a_source    ha_8f_a_source   0  pwl(0 0
+                {3*window} 0 {3*window+edge} {vdd} {5*window} {vdd} {5*window+edge} 0
+                {6*window} 0 {6*window+edge} {vdd} {8*window} {vdd} {8*window+edge} 0)
Xha_8f_a_first  ha_8f_a_source 0 0 vdd vdd ha_8f_a_middle  etm_inv_1
Xha_8f_a_second  ha_8f_a_middle 0 0 vdd vdd ha_8f_a  etm_inv_1
Vha_8f_b_source    ha_8f_b_source   0  pwl(0 0
+                {1*window} 0 {1*window+edge} {vdd} {2*window} {vdd} {2*window+edge} 0
+                {4*window} 0 {4*window+edge} {vdd} {7*window} {vdd} {7*window+edge} 0)
Xha_8f_b_first  ha_8f_b_source 0 0 vdd vdd ha_8f_b_middle  etm_inv_1
Xha_8f_b_second  ha_8f_b_middle 0 0 vdd vdd ha_8f_b  etm_inv_1
Xha_8f  ha_8f_a ha_8f_b 0 0 vdd vdd ha_8f_cout ha_8f_sum  etm_ha_1
Cha_8f_cout        ha_8f_cout       0  8f
Cha_8f_sum         ha_8f_sum        0  8f

* ---- etm_fa_1 ---------------------------------------------------------------

* states (A B CIN), one window each
*   000 001 000 010 011 010 000 100 101 100 110 111
*   101 111 011 001 101 001 011 111 110 010 110 100
*   000

* 0.5 fF on each output

Vfa_0p5f_a_source  fa_0p5f_a_source 0  pwl(0 0
+                {7*window} 0 {7*window+edge} {vdd} {14*window} {vdd} {14*window+edge} 0
+                {16*window} 0 {16*window+edge} {vdd} {17*window} {vdd} {17*window+edge} 0
+                {19*window} 0 {19*window+edge} {vdd} {21*window} {vdd} {21*window+edge} 0
+                {22*window} 0 {22*window+edge} {vdd} {24*window} {vdd} {24*window+edge} 0)
Xfa_0p5f_a_first  fa_0p5f_a_source 0 0 vdd vdd fa_0p5f_a_middle  etm_inv_1
Xfa_0p5f_a_second  fa_0p5f_a_middle 0 0 vdd vdd fa_0p5f_a  etm_inv_1
Vfa_0p5f_b_source  fa_0p5f_b_source 0  pwl(0 0
+                {3*window} 0 {3*window+edge} {vdd} {6*window} {vdd} {6*window+edge} 0
+                {10*window} 0 {10*window+edge} {vdd} {12*window} {vdd} {12*window+edge} 0
+                {13*window} 0 {13*window+edge} {vdd} {15*window} {vdd} {15*window+edge} 0
+                {18*window} 0 {18*window+edge} {vdd} {23*window} {vdd} {23*window+edge} 0)
Xfa_0p5f_b_first  fa_0p5f_b_source 0 0 vdd vdd fa_0p5f_b_middle  etm_inv_1
Xfa_0p5f_b_second  fa_0p5f_b_middle 0 0 vdd vdd fa_0p5f_b  etm_inv_1
Vfa_0p5f_cin_source fa_0p5f_cin_source 0  pwl(0 0
+                {1*window} 0 {1*window+edge} {vdd} {2*window} {vdd} {2*window+edge} 0
+                {4*window} 0 {4*window+edge} {vdd} {5*window} {vdd} {5*window+edge} 0
+                {8*window} 0 {8*window+edge} {vdd} {9*window} {vdd} {9*window+edge} 0
+                {11*window} 0 {11*window+edge} {vdd} {20*window} {vdd} {20*window+edge} 0)
Xfa_0p5f_cin_first  fa_0p5f_cin_source 0 0 vdd vdd fa_0p5f_cin_middle  etm_inv_1
Xfa_0p5f_cin_second  fa_0p5f_cin_middle 0 0 vdd vdd fa_0p5f_cin  etm_inv_1
Xfa_0p5f  fa_0p5f_a fa_0p5f_b fa_0p5f_cin 0 0 vdd vdd fa_0p5f_cout fa_0p5f_sum  etm_fa_1
Cfa_0p5f_cout      fa_0p5f_cout     0  0.5f
Cfa_0p5f_sum       fa_0p5f_sum      0  0.5f

* 2 fF on each output

Vfa_2f_a_source    fa_2f_a_source   0  pwl(0 0
+                {7*window} 0 {7*window+edge} {vdd} {14*window} {vdd} {14*window+edge} 0
+                {16*window} 0 {16*window+edge} {vdd} {17*window} {vdd} {17*window+edge} 0
+                {19*window} 0 {19*window+edge} {vdd} {21*window} {vdd} {21*window+edge} 0
+                {22*window} 0 {22*window+edge} {vdd} {24*window} {vdd} {24*window+edge} 0)
Xfa_2f_a_first  fa_2f_a_source 0 0 vdd vdd fa_2f_a_middle  etm_inv_1
Xfa_2f_a_second  fa_2f_a_middle 0 0 vdd vdd fa_2f_a  etm_inv_1
Vfa_2f_b_source    fa_2f_b_source   0  pwl(0 0
+                {3*window} 0 {3*window+edge} {vdd} {6*window} {vdd} {6*window+edge} 0
+                {10*window} 0 {10*window+edge} {vdd} {12*window} {vdd} {12*window+edge} 0
+                {13*window} 0 {13*window+edge} {vdd} {15*window} {vdd} {15*window+edge} 0
+                {18*window} 0 {18*window+edge} {vdd} {23*window} {vdd} {23*window+edge} 0)
Xfa_2f_b_first  fa_2f_b_source 0 0 vdd vdd fa_2f_b_middle  etm_inv_1
Xfa_2f_b_second  fa_2f_b_middle 0 0 vdd vdd fa_2f_b  etm_inv_1
Vfa_2f_cin_source  fa_2f_cin_source 0  pwl(0 0
+                {1*window} 0 {1*window+edge} {vdd} {2*window} {vdd} {2*window+edge} 0
+                {4*window} 0 {4*window+edge} {vdd} {5*window} {vdd} {5*window+edge} 0
+                {8*window} 0 {8*window+edge} {vdd} {9*window} {vdd} {9*window+edge} 0
+                {11*window} 0 {11*window+edge} {vdd} {20*window} {vdd} {20*window+edge} 0)
Xfa_2f_cin_first  fa_2f_cin_source 0 0 vdd vdd fa_2f_cin_middle  etm_inv_1
Xfa_2f_cin_second  fa_2f_cin_middle 0 0 vdd vdd fa_2f_cin  etm_inv_1
Xfa_2f  fa_2f_a fa_2f_b fa_2f_cin 0 0 vdd vdd fa_2f_cout fa_2f_sum  etm_fa_1
Cfa_2f_cout        fa_2f_cout       0  2f
Cfa_2f_sum         fa_2f_sum        0  2f

* 8 fF on each output

Vfa_8f_a_source    fa_8f_a_source   0  pwl(0 0
+                {7*window} 0 {7*window+edge} {vdd} {14*window} {vdd} {14*window+edge} 0
+                {16*window} 0 {16*window+edge} {vdd} {17*window} {vdd} {17*window+edge} 0
+                {19*window} 0 {19*window+edge} {vdd} {21*window} {vdd} {21*window+edge} 0
+                {22*window} 0 {22*window+edge} {vdd} {24*window} {vdd} {24*window+edge} 0)
Xfa_8f_a_first  fa_8f_a_source 0 0 vdd vdd fa_8f_a_middle  etm_inv_1
Xfa_8f_a_second  fa_8f_a_middle 0 0 vdd vdd fa_8f_a  etm_inv_1
Vfa_8f_b_source    fa_8f_b_source   0  pwl(0 0
+                {3*window} 0 {3*window+edge} {vdd} {6*window} {vdd} {6*window+edge} 0
+                {10*window} 0 {10*window+edge} {vdd} {12*window} {vdd} {12*window+edge} 0
+                {13*window} 0 {13*window+edge} {vdd} {15*window} {vdd} {15*window+edge} 0
+                {18*window} 0 {18*window+edge} {vdd} {23*window} {vdd} {23*window+edge} 0)
Xfa_8f_b_first  fa_8f_b_source 0 0 vdd vdd fa_8f_b_middle  etm_inv_1
Xfa_8f_b_second  fa_8f_b_middle 0 0 vdd vdd fa_8f_b  etm_inv_1
Vfa_8f_cin_source  fa_8f_cin_source 0  pwl(0 0
+                {1*window} 0 {1*window+edge} {vdd} {2*window} {vdd} {2*window+edge} 0
+                {4*window} 0 {4*window+edge} {vdd} {5*window} {vdd} {5*window+edge} 0
+                {8*window} 0 {8*window+edge} {vdd} {9*window} {vdd} {9*window+edge} 0
+                {11*window} 0 {11*window+edge} {vdd} {20*window} {vdd} {20*window+edge} 0)
Xfa_8f_cin_first  fa_8f_cin_source 0 0 vdd vdd fa_8f_cin_middle  etm_inv_1
Xfa_8f_cin_second  fa_8f_cin_middle 0 0 vdd vdd fa_8f_cin  etm_inv_1
Xfa_8f  fa_8f_a fa_8f_b fa_8f_cin 0 0 vdd vdd fa_8f_cout fa_8f_sum  etm_fa_1
Cfa_8f_cout        fa_8f_cout       0  8f
Cfa_8f_sum         fa_8f_sum        0  8f

* ---- run --------------------------------------------------------------------

* The control block runs the transient itself, because ngspice -b runs
* it before any .tran line. The deck holds no .meas line, because one
* makes ngspice -b run the analysis a second time.
.control
set wr_singlescale
set wr_vecnames
tran 2p $&stop 0 10p
wrdata hold_xor2_0p5f.txt v(xor2_0p5f_a) v(xor2_0p5f_b) v(xor2_0p5f_x)
wrdata hold_xor2_2f.txt v(xor2_2f_a) v(xor2_2f_b) v(xor2_2f_x)
wrdata hold_xor2_8f.txt v(xor2_8f_a) v(xor2_8f_b) v(xor2_8f_x)
wrdata hold_ha_0p5f.txt v(ha_0p5f_a) v(ha_0p5f_b) v(ha_0p5f_cout) v(ha_0p5f_sum)
wrdata hold_ha_2f.txt v(ha_2f_a) v(ha_2f_b) v(ha_2f_cout) v(ha_2f_sum)
wrdata hold_ha_8f.txt v(ha_8f_a) v(ha_8f_b) v(ha_8f_cout) v(ha_8f_sum)
wrdata hold_fa_0p5f.txt v(fa_0p5f_a) v(fa_0p5f_b) v(fa_0p5f_cin) v(fa_0p5f_cout) v(fa_0p5f_sum)
wrdata hold_fa_2f.txt v(fa_2f_a) v(fa_2f_b) v(fa_2f_cin) v(fa_2f_cout) v(fa_2f_sum)
wrdata hold_fa_8f.txt v(fa_8f_a) v(fa_8f_b) v(fa_8f_cin) v(fa_8f_cout) v(fa_8f_sum)
.endc

.end
