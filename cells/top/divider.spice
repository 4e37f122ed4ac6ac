* ------------------------------------------------------------------------------
* divider.spice    multi-modulus divider, modulus 5 to 16
* ------------------------------------------------------------------------------

.subckt divider vco_p vco_n w0 w1 w2 w3 w4 div_out ib_cml ib_c2c rst_n vdda vssa vddd vssd

* ------------------------------------------------------------------------------
* Oscillator-rate cell and converter
* ------------------------------------------------------------------------------

* Under reset every cell holds the state that begins a full count, the
* register passes the word, and the converter follows the held CML cell. The
* first rising edge of vco_p after release starts the first count.

xc0    vco_p vco_n p0 mod1 c0_p c0_n mod0 ib_cml rst_n vdda vssa   div23_cml
xc2c   c0_p c0_n ck1 ib_c2c vdda vssa                         cml2cmos_fast

* ------------------------------------------------------------------------------
* TSPC cells
* ------------------------------------------------------------------------------

xc1    ck1 p1 mod2 vddd ck2 mod1 rst_n vddd vssd              div23_tspc
xc2    ck2 p2 mod3 ext2 ck3 mod2 rst_n vddd vssd              div23_tspc
xc3    ck3 p3 vddd ext3 ck4 mod3 rst_n vddd vssd              div23_tspc

* ------------------------------------------------------------------------------
* Modulus register
* ------------------------------------------------------------------------------

* Cell 0 reads p0 three oscillator periods after the edge that ends the count,
* and the other cells later, so the register can load on the rising end of count.
xret   w0 w1 w2 w3 w4 mod1 p0 p1 p2 p3 ext2 ext3 rst_n vddd vssd  mod_retime

* output buffer
xbuf   mod1 vssd vssd vddd vddd div_out                       sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_ck1   ck1    vssd  5f
cw_mod1  mod1   vssd  6f
cw_ck2   ck2    vssd  2f
cw_ck3   ck3    vssd  2f
cw_ck4   ck4    vssd  1f
cw_mod0  mod0   vssa  1f

.ends divider
