* ------------------------------------------------------------------------------
* divider_common.inc    divider, ideal clock, reset and word sources
* ------------------------------------------------------------------------------

* The frequency sweep runs past the ring's range, so its clock is ideal. The
* count bench drives the same words and divider from the vco cell.
.include measure/divider_words.inc

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdda     vdda   0      {vdd}
Vddd     vddd   0      {vdd}
Vdrv     vdrv   0      {vdd}
Ibcml    ib_cml 0      20u
Ibc2c    ib_c2c 0      20u

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------

* 0.6 V single-ended swing, 30 % edges, 300 ohm source. The clock starts
* mid-edge, so the operating point sees both sides equal, as the ring's does.
Vosp     osc_p  0      pulse({vdd-0.6} {vdd} {-0.15*tp} {0.3*tp} {0.3*tp} {0.2*tp} {tp})
Vosn     osc_n  0      pulse({vdd} {vdd-0.6} {-0.15*tp} {0.3*tp} {0.3*tp} {0.2*tp} {tp})
Rosp     osc_p  vco_p  300
Rosn     osc_n  vco_n  300
* output converter of the clock path on the same nodes
Xload    vco_p  vco_n  osc_load ib_c2c2 rst_n vdrv 0 cml2cmos
Ibload   ib_c2c2 0     20u
cw_p     vco_p  0      8f
cw_n     vco_n  0      8f
