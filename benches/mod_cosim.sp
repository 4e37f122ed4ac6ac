modulator RTL co-simulated with Icarus through d_cosim
* ------------------------------------------------------------------------------
* mod_cosim.sp    modulator RTL co-simulated with Icarus
* ------------------------------------------------------------------------------

.param tref = 10n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvddd  vddd 0 {vdd}
vvssd  vssd 0 0

* ------------------------------------------------------------------------------
* Reference clock and reset through kit buffers
* ------------------------------------------------------------------------------
vclk   clk_src 0 pulse(0 {vdd} {tref/2} 50p 50p {tref/2-50p} {tref})
vrst   rst_src 0 pwl(0 0 {3*tref} 0 {3*tref+100p} {vdd})
xbclk  clk_src vssd vssd vddd vddd clk_ref sky130_fd_sc_hd__buf_2
xbrst  rst_src vssd vssd vddd vddd rst_n   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Modulator RTL
* ------------------------------------------------------------------------------
* The XSPICE default delay of 1 ns is a tenth of a reference period, so the
* RTL output delay is set to a register's 20 ps and the bridge to 1 ps.
* The input bridge has one threshold. A band between in_low and in_high
* passes the clock through x, which Verilog counts as a second posedge.
.model mod_rtl d_cosim simulation="ivlng" delay=20p
+ sim_args=["$ROOT/build/rtl/quiltra_mod_cosim.vvp" "+nint=11" "+frac=61440" "+frac_en=1"]
.model to_logic  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

aclk   [rst_n clk_ref] [d_rst_n d_clk_ref] to_logic
amod   [d_rst_n d_clk_ref] [d_w4 d_w3 d_w2 d_w1 d_w0] mod_rtl
aword  [d_w4 d_w3 d_w2 d_w1 d_w0] [a_w4 a_w3 a_w2 a_w1 a_w0] to_analog

* ------------------------------------------------------------------------------
* Word buffers, loaded like the retiming register inputs
* ------------------------------------------------------------------------------
xbw0   a_w0 vssd vssd vddd vddd w0 sky130_fd_sc_hd__buf_2
xbw1   a_w1 vssd vssd vddd vddd w1 sky130_fd_sc_hd__buf_2
xbw2   a_w2 vssd vssd vddd vddd w2 sky130_fd_sc_hd__buf_2
xbw3   a_w3 vssd vssd vddd vddd w3 sky130_fd_sc_hd__buf_2
xbw4   a_w4 vssd vssd vddd vddd w4 sky130_fd_sc_hd__buf_2
xlw0   w0 vssd vssd vddd vddd lw0 sky130_fd_sc_hd__inv_2
xlw1   w1 vssd vssd vddd vddd lw1 sky130_fd_sc_hd__inv_2
xlw2   w2 vssd vssd vddd vddd lw2 sky130_fd_sc_hd__inv_2
xlw3   w3 vssd vssd vddd vddd lw3 sky130_fd_sc_hd__inv_2
xlw4   w4 vssd vssd vddd vddd lw4 sky130_fd_sc_hd__inv_2
cw_w0  w0 0 5f
cw_w1  w1 0 5f
cw_w2  w2 0 5f
cw_w3  w3 0 5f
cw_w4  w4 0 5f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Transient, 50 steps a reference cycle
* ------------------------------------------------------------------------------
let ncycle = 256
let nskip  = 16
let nstep  = 50
let tref   = 10n
let tstep  = tref / nstep
let tstop  = (nskip + ncycle + 1) * tref
tran $&tstep $&tstop 0 $&tstep
rusage time

* ------------------------------------------------------------------------------
* Word sampled at each rising reference edge
* ------------------------------------------------------------------------------
* The word changes after the falling edge, so the rising edge is half a
* period away from any transition.
.include $ROOT/benches/measure/word_samples.inc
.endc
.end
