* ------------------------------------------------------------------------------
* quiltra_core.spice    analog core of the synthesiser
* ------------------------------------------------------------------------------

.subckt quiltra_core ref_in pad div_out vlo vhi miss closed
+ en arm freeze psel0 psel1 gate_en rst_n div_rst_n bypass trk_centre trk_hold
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 w0 w1 w2 w3 w4
+ vdda vssa vddd vssd vddo vsso

* Bias and references
xbias en ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi vdda vssa bias_beta

* Phase detector, pump and filter
xpfd  ref_in div_out arm osc up upb dn dnb miss rst_n vddd vssd pfd
xcp   up upb dn dnb miss freeze psel0 psel1 trim0 trim1 trim2 trim3 ib_cp vmid vwin_lo vwin_hi
+     vctrl_cp vlo vhi vdda vssa cp
xlf   vctrl_cp vctrl vssa loop_filter

* Oscillator, its tracking gain and the divider
xtrk  vctrl vmid trk_hold trk_centre en trk vdda vssa vco_track
xvco  vctrl trk vmid band0 band1 band2 band3 en ib_vco vco_p vco_n vdda vssa vco
xdiv  vco_p vco_n w0 w1 w2 w3 w4 div_out ib_cml ib_c2c1 div_rst_n vdda vssa vddd vssd divider

* Output path
xc2c  vco_p vco_n osc ib_c2c2 rst_n vdda vssa cml2cmos
xgate osc gate_en gclk closed rst_n vddd vssd clk_gate
xmux  gclk ref_in bypass clk_mux vddd vssd bypass_mux
xdrv  clk_mux pad vddo vsso out_driver

* Wire loads
* Routes between blocks, 100 to 300 um of metal 2 at about 0.03 fF/um.
cw_vctrl   vctrl    vssa 5f
cw_trk     trk      vssa 3f
cw_vctrlcp vctrl_cp vssa 5f
cw_vco_p   vco_p    vssa 8f
cw_vco_n   vco_n    vssa 8f
cw_osc     osc      vssd 8f
cw_div     div_out  vssd 6f
cw_ref     ref_in   vssd 8f
cw_up      up       vssd 3f
cw_dn      dn       vssd 3f
cw_gclk    gclk     vssd 4f
cw_mux     clk_mux  vsso 6f
.ends quiltra_core
