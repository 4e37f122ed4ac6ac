* ------------------------------------------------------------------------------
* divider_beh.spice    behavioural divider around the modulator RTL
* ------------------------------------------------------------------------------

* The counter shares the modulator's d_cosim instance, because Icarus serves
* one instance per run, so the reference and the modulator reset reach it as
* global nets. rst_n is the divider's own reset.
.global beh_ref beh_rst_n

.subckt divider_beh vco_p vco_n w0 w1 w2 w3 w4 div_out ib_cml ib_c2c rst_n vdda vssa vddd vssd
bosc osc vssa v = 0.9 + 0.9*tanh(20*(v(vco_p)-v(vco_n)))
aedges [beh_rst_n rst_n beh_ref osc] [rst_d div_rst_d ref_d osc_d] divider_beh_adc
alogic [rst_d div_rst_d ref_d osc_d] [div_d w4_d w3_d w2_d w1_d w0_d] divider_beh_rtl
aout [div_d w4_d w3_d w2_d w1_d w0_d] [div_out w4x w3x w2x w1x w0x] divider_beh_dac
rib1 vdda ib_cml 40k
rib2 vdda ib_c2c 40k

* Thresholds are equal because a bridge input between them reads as unknown,
* and Verilog takes 0 to x and x to 1 as two rising edges. The deck defines
* divider_beh_rtl and divider_beh_dac, whose delay and edge it fits.
.model divider_beh_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.ends divider_beh
