* ------------------------------------------------------------------------------
* bias_beh.spice    behavioural bias and window references
* ------------------------------------------------------------------------------

.subckt bias_beh en ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi vdda vssa
icp   ib_cp   vssa 20u
icml  ib_cml  vssa 20u
ic2c1 ib_c2c1 vssa 20u
ic2c2 ib_c2c2 vssa 20u
ivco  ib_vco  vssa 20u
vmid    vmid    vssa 1.025
vwinlo  vwin_lo vssa 0.8
vwinhi  vwin_hi vssa 1.25
.ends bias_beh
