* ------------------------------------------------------------------------------
* pfd.spice      tristate phase detector with pulse watchdog
* ------------------------------------------------------------------------------

.subckt pfd ref div arm osc up upb dn dnb miss rst_n vddd vssd

* ------------------------------------------------------------------------------
* Edge cells
* ------------------------------------------------------------------------------
* x is armed while the input is low and cleared by the reset. y falls on the
* rising input edge when x is armed. Both nodes float part of the time, so
* each carries a weak keeper that holds it through leakage at 125 C. The
* keeper device that opposes the clear is switched off by it (rst for x, a
* cleared x for y), so the clear never fights a keeper at a cold corner.
* up side
XPxr_u xr_u rst_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; opens the re-arm while rst_n is low
XPx_u x_u ref xr_u vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; re-arms x in the low phase, not timed
XNx_u x_u rst vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; clears x quickly, part of the reset width
XPxi_u xb_u x_u vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, keeper sense only
XNxi_u xb_u x_u vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, keeper sense only
XPxk_u x_u xb_u xk_u vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; long and weak, loses to every driver
XPxkr_u xk_u rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, lets go of x while rst is high
XNxk_u x_u xb_u vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; long and weak, loses to every driver
XPy_u y_u x_u vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; wide for a sharp pulse end
XNyc_u y_u ref ys_u vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; wide for matching and a sharp edge
XNyx_u ys_u x_u vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58            ; wide for matching and a sharp edge
XPyk_u y_u up_i vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; long and weak, loses to every driver
XNyk_u y_u up_i yk_u vssd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; long and weak, loses to every driver
XNykx_u yk_u x_u vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, lets go of y once x is cleared
XPo_u up_i y_u vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58           ; drives the phase stage and pump drivers
XNo_u up_i y_u vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; drives the phase stage and pump drivers

* down side
XPxr_d xr_d rst_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; opens the re-arm while rst_n is low
XPx_d x_d div xr_d vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; re-arms x in the low phase, not timed
XNx_d x_d rst vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; clears x quickly, part of the reset width
XPxi_d xb_d x_d vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, keeper sense only
XNxi_d xb_d x_d vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, keeper sense only
XPxk_d x_d xb_d xk_d vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; long and weak, loses to every driver
XPxkr_d xk_d rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, lets go of x while rst is high
XNxk_d x_d xb_d vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; long and weak, loses to every driver
XPy_d y_d x_d vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; wide for a sharp pulse end
XNyc_d y_d div ys_d vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; wide for matching and a sharp edge
XNyx_d ys_d x_d vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58            ; wide for matching and a sharp edge
XPyk_d y_d dn_i vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; long and weak, loses to every driver
XNyk_d y_d dn_i yk_d vssd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; long and weak, loses to every driver
XNykx_d yk_d x_d vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, lets go of y once x is cleared
XPo_d dn_i y_d vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58           ; drives the phase stage and pump drivers
XNo_d dn_i y_d vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; drives the phase stage and pump drivers

* ------------------------------------------------------------------------------
* Output phases
* ------------------------------------------------------------------------------
* The true outputs pass an always-on transmission gate that matches the delay
* of the complement inverter, so all four outputs leave together.
XPb_u upb up_i vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58           ; strong pull-up, edges match the gate
XNb_u upb up_i vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; strong pull-up, edges match the gate
XNt_u up vddd up_i vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; sized so its delay matches the complement
XPt_u up vssd up_i vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; sized so its delay matches the complement
XPb_d dnb dn_i vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58           ; strong pull-up, edges match the gate
XNb_d dnb dn_i vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; strong pull-up, edges match the gate
XNt_d dn vddd dn_i vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; sized so its delay matches the complement
XPt_d dn vssd dn_i vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; sized so its delay matches the complement
cw_up up vssd 4f                                                                                        ; route to pump
cw_upb upb vssd 4f                                                                                      ; route to pump
cw_dn dn vssd 4f                                                                                        ; route to pump
cw_dnb dnb vssd 4f                                                                                      ; route to pump

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
XPr_a rn_a y_u vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; small, light load on y
XPr_b both y_d rn_a vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; small, light load on y
XNr_a both y_u vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; small, light load on y
XNr_b both y_d vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; small, light load on y
XPd1 both_b both vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; weak, sets the reset width
XNd1 both_b both vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; weak, sets the reset width
* rst is held high while rst_n is low, so the x nodes stay cleared
XPd2 rst both_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; drives both clear devices
XPd2r rst rst_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; static, off the pulse path
XNd2 rst both_b nd2 vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; two in series match the old single w=1
XNd2r nd2 rst_n vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; two in series match the old single w=1
XPri rst_b rst_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; minimum, static
XNri rst_b rst_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, static

* ------------------------------------------------------------------------------
* Watchdog clock gate
* ------------------------------------------------------------------------------
* busy is UP or DN while armed, so the count restarts when arm rises. It is
* latched while osc is low, so the gated clock never starts or ends with a
* short pulse.
XPai arm_b arm vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; minimum, static
XNai arm_b arm vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; minimum, static
XPbz_n bz_p arm_b vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58      ; fast busy rise at ss_hot
XPbz_a busy y_u bz_p vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; fast busy rise, light load on y
XPbz_b busy y_d bz_p vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; fast busy rise, light load on y
XNbz_n busy arm_b vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, off the pulse path
XNbz_a busy y_u bz_s vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, light load on y
XNbz_b bz_s y_d vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, light load on y
XPoi osc_b osc vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58         ; drives the gate and latch
XNoi osc_b osc vssd vssd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08      ; drives the gate and latch
XPl_a l_p busy vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; minimum, off the pulse path
XPl_b en_b osc l_p vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; minimum, off the pulse path
XNl_b en_b osc_b l_n vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, off the pulse path
XNl_a l_n busy vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; minimum, off the pulse path
XPl_r en_b rst_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; holds the gated clock off in reset
XPg_a g_p en_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; series pair drives four stages
XPg_b gclk osc_b g_p vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; series pair drives four stages
XNg_a gclk en_b vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; drives four stages
XNg_b gclk osc_b vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; drives four stages
cw_gclk gclk vssd 2f                                                                                    ; four stages

* ------------------------------------------------------------------------------
* Watchdog counter
* ------------------------------------------------------------------------------
* A one moves one stage per gated clock edge while busy is high. The first
* edge comes 0 to 1 period into the pulse, so the fourth stage sets 3 to 4
* periods in. The last stage is cleared by arm alone, so miss holds after
* the pulse ends. The keepers of stages 1 and 4 let go while busy, arm or
* rst_n clears them. At ss, -40 C and 1.71 V a minimum clear device loses to
* the keeper that miss itself turns on.
* stage 1, input tied high
XPs1_r s1_b busy vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, off the pulse path
XNs1_c s1_b gclk s1_n vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, off the pulse path
XNs1_r s1_n busy vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, off the pulse path
XPs1_k s1_b wd1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; long and weak, loses to every driver
XNs1_k s1_b wd1 s1_k vssd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; long and weak, loses to every driver
XNs1_kb s1_k busy vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, lets go of s1_b while busy is low
XPs1_o wd1 s1_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, one stage load
XNs1_o wd1 s1_b vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, one stage load
* stage 2
XPs2_a1 s2_a wd1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, off the pulse path
XPs2_a2 s2_x gclk s2_a vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, off the pulse path
XNs2_a s2_x wd1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, off the pulse path
XPs2_b s2_y gclk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, off the pulse path
XNs2_b1 s2_y s2_x s2_m vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, off the pulse path
XNs2_b2 s2_m gclk vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, off the pulse path
XPs2_c s2_q s2_y vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, off the pulse path
XNs2_c1 s2_q s2_y s2_n1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, off the pulse path
XNs2_c2 s2_n1 gclk s2_n2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, off the pulse path
XNs2_r s2_n2 busy vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, off the pulse path
XPs2_r s2_q busy vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, off the pulse path
XPs2_o wd2 s2_q vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, one stage load
XNs2_o wd2 s2_q vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, one stage load
* stage 3
XPs3_a1 s3_a wd2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, off the pulse path
XPs3_a2 s3_x gclk s3_a vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, off the pulse path
XNs3_a s3_x wd2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, off the pulse path
XPs3_b s3_y gclk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, off the pulse path
XNs3_b1 s3_y s3_x s3_m vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, off the pulse path
XNs3_b2 s3_m gclk vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, off the pulse path
XPs3_c s3_q s3_y vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, off the pulse path
XNs3_c1 s3_q s3_y s3_n1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, off the pulse path
XNs3_c2 s3_n1 gclk s3_n2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, off the pulse path
XNs3_r s3_n2 busy vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, off the pulse path
XPs3_r s3_q busy vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, off the pulse path
XPs3_o wd3 s3_q vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, one stage load
XNs3_o wd3 s3_q vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, one stage load
* stage 4, holds until arm falls
XPs4_a1 s4_a wd3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, off the pulse path
XPs4_a2 s4_x gclk s4_a vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, off the pulse path
XNs4_a s4_x wd3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, off the pulse path
XPs4_b s4_y gclk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, off the pulse path
XNs4_b1 s4_y s4_x s4_m vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, off the pulse path
XNs4_b2 s4_m gclk vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, off the pulse path
XNs4_c1 s4_q s4_y s4_n1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, off the pulse path
XNs4_c2 s4_n1 gclk s4_n2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, off the pulse path
XNs4_r s4_n2 arm vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, off the pulse path
XPs4_r s4_q arm vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, off the pulse path
XPs4_rn s4_q rst_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; clears miss in reset
XPs4_k s4_q miss vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; long and weak, loses to every driver
XNs4_k s4_q miss s4_k1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; long and weak, loses to every driver
XNs4_ka s4_k1 arm s4_k2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, lets go of s4_q while arm is low
XNs4_kr s4_k2 rst_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, lets go of s4_q while rst_n is low
XPs4_o miss s4_q vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; drives the pump kill gate
XNs4_o miss s4_q vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; drives the pump kill gate

.ends pfd
