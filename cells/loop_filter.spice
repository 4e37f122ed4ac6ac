* ------------------------------------------------------------------------------
* loop_filter.spice    passive third-order loop filter
* ------------------------------------------------------------------------------

.subckt loop_filter vctrl_cp vctrl vssa

* ------------------------------------------------------------------------------
* Zero branch
* ------------------------------------------------------------------------------
* C1 is 66 units of 30 x 30 um (1.82 pF each, 120 pF in all)
XC1 nzero vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=66          ; 120 pF integrator
XR1 vctrl_cp nzero vssa sky130_fd_pr__res_high_po_1p41 l=25       ; 6.0 kohm zero

* ------------------------------------------------------------------------------
* Ripple poles
* ------------------------------------------------------------------------------
XC2 vctrl_cp vssa sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5        ; 3.0 pF first pole
XR3 vctrl_cp vctrl vssa sky130_fd_pr__res_high_po_1p41 l=33.67    ; 8.0 kohm second pole
XC3 vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8           ; 0.8 pF second pole

.ends loop_filter
