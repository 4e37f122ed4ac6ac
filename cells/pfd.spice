* ------------------------------------------------------------------------------
* pfd.spice    tristate phase detector with pulse-width watchdog
* ------------------------------------------------------------------------------

.subckt pfd ref div arm osc up upb dn dnb miss vddd vssd

* ------------------------------------------------------------------------------
* Phase flip-flops
* ------------------------------------------------------------------------------
Xff_up ref vddd rst_b vssd vssd vddd vddd q_up qb_up sky130_fd_sc_hd__dfrbp_1   ; ref edge sets UP
Xff_dn div vddd rst_b vssd vssd vddd vddd q_dn qb_dn sky130_fd_sc_hd__dfrbp_1   ; div edge sets DN

* ------------------------------------------------------------------------------
* Reset with delay
* ------------------------------------------------------------------------------
* The delay keeps UP and DN overlapping until both steering pairs have
* switched, which removes the dead zone.
Xrst_and q_up q_dn vssd vssd vddd vddd both_b sky130_fd_sc_hd__nand2_1          ; both set
Xrst_dly0 both_b vssd vssd vddd vddd rst_d0 sky130_fd_sc_hd__clkbuf_1           ; reset delay
Xrst_dly1 rst_d0 vssd vssd vddd vddd rst_b sky130_fd_sc_hd__clkbuf_1            ; reset delay
cw_rst rst_b vssd 3f                                                           ; two reset pins

* ------------------------------------------------------------------------------
* Steering drivers
* ------------------------------------------------------------------------------
Xdrv_up qb_up vssd vssd vddd vddd up sky130_fd_sc_hd__inv_2                     ; matched to upb
Xdrv_upb q_up vssd vssd vddd vddd upb sky130_fd_sc_hd__inv_2                    ; matched to up
Xdrv_dn qb_dn vssd vssd vddd vddd dn sky130_fd_sc_hd__inv_2                     ; matched to dnb
Xdrv_dnb q_dn vssd vssd vddd vddd dnb sky130_fd_sc_hd__inv_2                    ; matched to dn

* ------------------------------------------------------------------------------
* Pulse-width watchdog
* ------------------------------------------------------------------------------
* A one shifts through four osc edges while UP or DN is high. The fourth edge
* comes 3 to 4 periods into the pulse, and a normal pulse of two periods of
* wander plus the reset holds at most three edges.
Xwd_any q_up q_dn vssd vssd vddd vddd busy sky130_fd_sc_hd__or2_1               ; pulse active
Xwd_s1 osc vddd busy vssd vssd vddd vddd wd1 sky130_fd_sc_hd__dfrtp_1           ; first edge
Xwd_s2 osc wd1 busy vssd vssd vddd vddd wd2 sky130_fd_sc_hd__dfrtp_1            ; second edge
Xwd_s3 osc wd2 busy vssd vssd vddd vddd wd3 sky130_fd_sc_hd__dfrtp_1            ; third edge
Xwd_s4 osc wd3 busy vssd vssd vddd vddd wd4 sky130_fd_sc_hd__dfrtp_1            ; fourth edge
cw_osc osc vssd 4f                                                             ; four clock pins

* ------------------------------------------------------------------------------
* Miss latch
* ------------------------------------------------------------------------------
Xmiss wd4 vddd arm vssd vssd vddd vddd miss_q sky130_fd_sc_hd__dfrtp_1          ; held until arm falls
Xmiss_buf miss_q vssd vssd vddd vddd miss sky130_fd_sc_hd__buf_2                ; drives the pump gating

.ends pfd
