* ------------------------------------------------------------------------------
* pfd_beh.spice    behavioural tristate PFD for loop bring-up
* ------------------------------------------------------------------------------

.subckt pfd_beh ref div arm osc up upb dn dnb miss rst_n vddd vssd
aedges [ref div] [ref_d div_d] pfd_beh_adc
ahigh one pfd_beh_high
aup one ref_d zero reset_d up_d upb_d pfd_beh_dff
adn one div_d zero reset_d dn_d dnb_d pfd_beh_dff
azero zero pfd_beh_low
aboth [up_d dn_d] both_d pfd_beh_and
adelay both_d reset_d pfd_beh_delay
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_beh_dac
rmiss miss vssd 1k

.model pfd_beh_adc   adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model pfd_beh_high  d_pullup(load=0)
.model pfd_beh_low   d_pulldown(load=0)
.model pfd_beh_dff   d_dff(clk_delay=40p set_delay=40p reset_delay=40p ic=0)
.model pfd_beh_and   d_and(rise_delay=30p fall_delay=30p)
.model pfd_beh_delay d_buffer(rise_delay=150p fall_delay=30p)
.model pfd_beh_dac   dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends pfd_beh
