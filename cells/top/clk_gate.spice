* ------------------------------------------------------------------------------
* clk_gate.spice    latch-based glitch-free clock gate
* ------------------------------------------------------------------------------

.subckt clk_gate clk en gclk closed rst_n vddd vssd

* ------------------------------------------------------------------------------
* Enable synchroniser
* ------------------------------------------------------------------------------

* Both flops launch on the rising clk edge, so a late enable reaches the latch
* a full cycle before it opens and simply waits one more period.
Xsync1    clk     en      rst_n   vssd    vssd    vddd    vddd    en1     sky130_fd_sc_hd__dfrtp_1   ; kit flop, reset clears it without a clock
Xsync2    clk     en1     rst_n   vssd    vssd    vddd    vddd    en2     sky130_fd_sc_hd__dfrtp_1   ; kit flop, second stage against metastability

Xlatch    en2     clk     rst_n   vssd    vssd    vddd    vddd    enl     sky130_fd_sc_hd__dlrtn_4   ; kit latch, open while clk is low, strong output for a sharp enl
* status
Xclosed   enl     vssd    vssd    vddd    vddd    closed  sky130_fd_sc_hd__inv_1   ; minimum, status only

* ------------------------------------------------------------------------------
* Gate
* ------------------------------------------------------------------------------

Xand      clk     enl     gclk    vddd    vssd    gate_and

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_clk   clk    vssd  3f
.ends
