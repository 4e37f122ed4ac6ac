* ------------------------------------------------------------------------------
* divider_words.inc    reset, modulus words and divider of the count decks
* ------------------------------------------------------------------------------

.param tp = 0.8333n
.param ta = 1
.param seq = 0
.param trel = {6.3*tp}
.option method=trap

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* released between clock edges, after the operating point with reset low
Vrst     rst_src 0     pwl(0 0 {trel} 0 {trel+40p} {vdd})
Xbrst    rst_src 0 0 vdrv vdrv rst_n  sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Modulus word
* ------------------------------------------------------------------------------

* seq = 0 runs the long sequence, seq = 1 the short one of the frequency sweep.
* Both hold 8 through reset. Each word appears half a divider period after the
* edge that ends the previous word, counted from the first edge at ta.
Vlong0  long0  0  pwl(0 0
+ {ta+4*tp} 0 {ta+4*tp+40e-12} {vdd}
+ {ta+10.5*tp} {vdd} {ta+10.5*tp+40e-12} 0
+ {ta+16*tp} 0 {ta+16*tp+40e-12} {vdd}
+ {ta+22.5*tp} {vdd} {ta+22.5*tp+40e-12} 0
+ {ta+30*tp} 0 {ta+30*tp+40e-12} {vdd}
+ {ta+37.5*tp} {vdd} {ta+37.5*tp+40e-12} 0
+ {ta+45*tp} 0 {ta+45*tp+40e-12} {vdd}
+ {ta+53.5*tp} {vdd} {ta+53.5*tp+40e-12} 0
+ {ta+63*tp} 0 {ta+63*tp+40e-12} {vdd}
+ {ta+73.5*tp} {vdd} {ta+73.5*tp+40e-12} 0
+ {ta+85*tp} 0 {ta+85*tp+40e-12} {vdd}
+ {ta+97.5*tp} {vdd} {ta+97.5*tp+40e-12} 0
+ {ta+111*tp} 0 {ta+111*tp+40e-12} {vdd}
+ {ta+125.5*tp} {vdd} {ta+125.5*tp+40e-12} 0
+ {ta+141*tp} 0 {ta+141*tp+40e-12} {vdd}
+ {ta+156.5*tp} {vdd} {ta+156.5*tp+40e-12} 0
+ {ta+172*tp} 0 {ta+172*tp+40e-12} {vdd}
+ {ta+183.5*tp} {vdd} {ta+183.5*tp+40e-12} 0
+ {ta+207*tp} 0 {ta+207*tp+40e-12} {vdd}
+ {ta+228.5*tp} {vdd} {ta+228.5*tp+40e-12} 0
+ {ta+255*tp} 0 {ta+255*tp+40e-12} {vdd}
+ {ta+270.5*tp} {vdd} {ta+270.5*tp+40e-12} 0
+ {ta+279*tp} 0 {ta+279*tp+40e-12} {vdd}
+ {ta+288.5*tp} {vdd} {ta+288.5*tp+40e-12} 0
+ {ta+296*tp} 0 {ta+296*tp+40e-12} {vdd}
+ {ta+307.5*tp} {vdd} {ta+307.5*tp+40e-12} 0
+ {ta+323*tp} 0 {ta+323*tp+40e-12} {vdd}
+ {ta+338.5*tp} {vdd} {ta+338.5*tp+40e-12} 0
+ {ta+350*tp} 0 {ta+350*tp+40e-12} {vdd}
+ {ta+363.5*tp} {vdd} {ta+363.5*tp+40e-12} 0
+ {ta+379*tp} 0 {ta+379*tp+40e-12} {vdd}
+ {ta+407.5*tp} {vdd} {ta+407.5*tp+40e-12} 0
+ {ta+429*tp} 0 {ta+429*tp+40e-12} {vdd}
+ {ta+449.5*tp} {vdd} {ta+449.5*tp+40e-12} 0
+ {ta+474*tp} 0 {ta+474*tp+40e-12} {vdd}
+ {ta+485.5*tp} {vdd} {ta+485.5*tp+40e-12} 0
+ {ta+499.5*tp} 0 {ta+499.5*tp+40e-12} {vdd}
+ {ta+510*tp} {vdd} {ta+510*tp+40e-12} 0)
Vlong1  long1  0  pwl(0 0
+ {ta+10.5*tp} 0 {ta+10.5*tp+40e-12} {vdd}
+ {ta+22.5*tp} {vdd} {ta+22.5*tp+40e-12} 0
+ {ta+30*tp} 0 {ta+30*tp+40e-12} {vdd}
+ {ta+37.5*tp} {vdd} {ta+37.5*tp+40e-12} 0
+ {ta+53.5*tp} 0 {ta+53.5*tp+40e-12} {vdd}
+ {ta+73.5*tp} {vdd} {ta+73.5*tp+40e-12} 0
+ {ta+97.5*tp} 0 {ta+97.5*tp+40e-12} {vdd}
+ {ta+125.5*tp} {vdd} {ta+125.5*tp+40e-12} 0
+ {ta+141*tp} 0 {ta+141*tp+40e-12} {vdd}
+ {ta+156.5*tp} {vdd} {ta+156.5*tp+40e-12} 0
+ {ta+172*tp} 0 {ta+172*tp+40e-12} {vdd}
+ {ta+183.5*tp} {vdd} {ta+183.5*tp+40e-12} 0
+ {ta+207*tp} 0 {ta+207*tp+40e-12} {vdd}
+ {ta+218.5*tp} {vdd} {ta+218.5*tp+40e-12} 0
+ {ta+279*tp} 0 {ta+279*tp+40e-12} {vdd}
+ {ta+288.5*tp} {vdd} {ta+288.5*tp+40e-12} 0
+ {ta+296*tp} 0 {ta+296*tp+40e-12} {vdd}
+ {ta+307.5*tp} {vdd} {ta+307.5*tp+40e-12} 0
+ {ta+323*tp} 0 {ta+323*tp+40e-12} {vdd}
+ {ta+338.5*tp} {vdd} {ta+338.5*tp+40e-12} 0
+ {ta+350*tp} 0 {ta+350*tp+40e-12} {vdd}
+ {ta+363.5*tp} {vdd} {ta+363.5*tp+40e-12} 0
+ {ta+379*tp} 0 {ta+379*tp+40e-12} {vdd}
+ {ta+395*tp} {vdd} {ta+395*tp+40e-12} 0
+ {ta+407.5*tp} 0 {ta+407.5*tp+40e-12} {vdd}
+ {ta+437.5*tp} {vdd} {ta+437.5*tp+40e-12} 0
+ {ta+449.5*tp} 0 {ta+449.5*tp+40e-12} {vdd}
+ {ta+461*tp} {vdd} {ta+461*tp+40e-12} 0
+ {ta+474*tp} 0 {ta+474*tp+40e-12} {vdd}
+ {ta+485.5*tp} {vdd} {ta+485.5*tp+40e-12} 0)
Vlong2  long2  0  pwl(0 0
+ {ta+4*tp} 0 {ta+4*tp+40e-12} {vdd}
+ {ta+22.5*tp} {vdd} {ta+22.5*tp+40e-12} 0
+ {ta+30*tp} 0 {ta+30*tp+40e-12} {vdd}
+ {ta+37.5*tp} {vdd} {ta+37.5*tp+40e-12} 0
+ {ta+73.5*tp} 0 {ta+73.5*tp+40e-12} {vdd}
+ {ta+125.5*tp} {vdd} {ta+125.5*tp+40e-12} 0
+ {ta+141*tp} 0 {ta+141*tp+40e-12} {vdd}
+ {ta+156.5*tp} {vdd} {ta+156.5*tp+40e-12} 0
+ {ta+172*tp} 0 {ta+172*tp+40e-12} {vdd}
+ {ta+183.5*tp} {vdd} {ta+183.5*tp+40e-12} 0
+ {ta+207*tp} 0 {ta+207*tp+40e-12} {vdd}
+ {ta+228.5*tp} {vdd} {ta+228.5*tp+40e-12} 0
+ {ta+255*tp} 0 {ta+255*tp+40e-12} {vdd}
+ {ta+288.5*tp} {vdd} {ta+288.5*tp+40e-12} 0
+ {ta+296*tp} 0 {ta+296*tp+40e-12} {vdd}
+ {ta+307.5*tp} {vdd} {ta+307.5*tp+40e-12} 0
+ {ta+323*tp} 0 {ta+323*tp+40e-12} {vdd}
+ {ta+338.5*tp} {vdd} {ta+338.5*tp+40e-12} 0
+ {ta+350*tp} 0 {ta+350*tp+40e-12} {vdd}
+ {ta+357.5*tp} {vdd} {ta+357.5*tp+40e-12} 0
+ {ta+368.5*tp} 0 {ta+368.5*tp+40e-12} {vdd}
+ {ta+395*tp} {vdd} {ta+395*tp+40e-12} 0
+ {ta+407.5*tp} 0 {ta+407.5*tp+40e-12} {vdd}
+ {ta+429*tp} {vdd} {ta+429*tp+40e-12} 0
+ {ta+437.5*tp} 0 {ta+437.5*tp+40e-12} {vdd}
+ {ta+449.5*tp} {vdd} {ta+449.5*tp+40e-12} 0
+ {ta+474*tp} 0 {ta+474*tp+40e-12} {vdd}
+ {ta+485.5*tp} {vdd} {ta+485.5*tp+40e-12} 0
+ {ta+493*tp} 0 {ta+493*tp+40e-12} {vdd}
+ {ta+499.5*tp} {vdd} {ta+499.5*tp+40e-12} 0)
Vlong3  long3  0  pwl(0 {vdd}
+ {ta+4*tp} {vdd} {ta+4*tp+40e-12} 0
+ {ta+22.5*tp} 0 {ta+22.5*tp+40e-12} {vdd}
+ {ta+30*tp} {vdd} {ta+30*tp+40e-12} 0
+ {ta+37.5*tp} 0 {ta+37.5*tp+40e-12} {vdd}
+ {ta+125.5*tp} {vdd} {ta+125.5*tp+40e-12} 0
+ {ta+141*tp} 0 {ta+141*tp+40e-12} {vdd}
+ {ta+156.5*tp} {vdd} {ta+156.5*tp+40e-12} 0
+ {ta+195*tp} 0 {ta+195*tp+40e-12} {vdd}
+ {ta+218.5*tp} {vdd} {ta+218.5*tp+40e-12} 0
+ {ta+270.5*tp} 0 {ta+270.5*tp+40e-12} {vdd}
+ {ta+279*tp} {vdd} {ta+279*tp+40e-12} 0
+ {ta+288.5*tp} 0 {ta+288.5*tp+40e-12} {vdd}
+ {ta+307.5*tp} {vdd} {ta+307.5*tp+40e-12} 0
+ {ta+323*tp} 0 {ta+323*tp+40e-12} {vdd}
+ {ta+350*tp} {vdd} {ta+350*tp+40e-12} 0
+ {ta+379*tp} 0 {ta+379*tp+40e-12} {vdd}
+ {ta+419*tp} {vdd} {ta+419*tp+40e-12} 0
+ {ta+429*tp} 0 {ta+429*tp+40e-12} {vdd}
+ {ta+461*tp} {vdd} {ta+461*tp+40e-12} 0
+ {ta+485.5*tp} 0 {ta+485.5*tp+40e-12} {vdd}
+ {ta+493*tp} {vdd} {ta+493*tp+40e-12} 0
+ {ta+510*tp} 0 {ta+510*tp+40e-12} {vdd})
Vlong4  long4  0  pwl(0 0
+ {ta+125.5*tp} 0 {ta+125.5*tp+40e-12} {vdd}
+ {ta+141*tp} {vdd} {ta+141*tp+40e-12} 0
+ {ta+156.5*tp} 0 {ta+156.5*tp+40e-12} {vdd}
+ {ta+172*tp} {vdd} {ta+172*tp+40e-12} 0
+ {ta+183.5*tp} 0 {ta+183.5*tp+40e-12} {vdd}
+ {ta+195*tp} {vdd} {ta+195*tp+40e-12} 0
+ {ta+228.5*tp} 0 {ta+228.5*tp+40e-12} {vdd}
+ {ta+255*tp} {vdd} {ta+255*tp+40e-12} 0
+ {ta+307.5*tp} 0 {ta+307.5*tp+40e-12} {vdd}
+ {ta+323*tp} {vdd} {ta+323*tp+40e-12} 0
+ {ta+368.5*tp} 0 {ta+368.5*tp+40e-12} {vdd}
+ {ta+395*tp} {vdd} {ta+395*tp+40e-12} 0
+ {ta+461*tp} 0 {ta+461*tp+40e-12} {vdd}
+ {ta+474*tp} {vdd} {ta+474*tp+40e-12} 0
+ {ta+499.5*tp} 0 {ta+499.5*tp+40e-12} {vdd}
+ {ta+510*tp} {vdd} {ta+510*tp+40e-12} 0)
Vshort0  short0  0  pwl(0 0
+ {ta+4*tp} 0 {ta+4*tp+40e-12} {vdd}
+ {ta+10.5*tp} {vdd} {ta+10.5*tp+40e-12} 0
+ {ta+17*tp} 0 {ta+17*tp+40e-12} {vdd}
+ {ta+24.5*tp} {vdd} {ta+24.5*tp+40e-12} 0
+ {ta+36*tp} 0 {ta+36*tp+40e-12} {vdd}
+ {ta+51.5*tp} {vdd} {ta+51.5*tp+40e-12} 0
+ {ta+67*tp} 0 {ta+67*tp+40e-12} {vdd}
+ {ta+78.5*tp} {vdd} {ta+78.5*tp+40e-12} 0
+ {ta+88*tp} 0 {ta+88*tp+40e-12} {vdd}
+ {ta+103.5*tp} {vdd} {ta+103.5*tp+40e-12} 0)
Vshort1  short1  0  pwl(0 0
+ {ta+17*tp} 0 {ta+17*tp+40e-12} {vdd}
+ {ta+24.5*tp} {vdd} {ta+24.5*tp+40e-12} 0
+ {ta+36*tp} 0 {ta+36*tp+40e-12} {vdd}
+ {ta+51.5*tp} {vdd} {ta+51.5*tp+40e-12} 0
+ {ta+67*tp} 0 {ta+67*tp+40e-12} {vdd}
+ {ta+78.5*tp} {vdd} {ta+78.5*tp+40e-12} 0)
Vshort2  short2  0  pwl(0 0
+ {ta+4*tp} 0 {ta+4*tp+40e-12} {vdd}
+ {ta+10.5*tp} {vdd} {ta+10.5*tp+40e-12} 0
+ {ta+17*tp} 0 {ta+17*tp+40e-12} {vdd}
+ {ta+24.5*tp} {vdd} {ta+24.5*tp+40e-12} 0
+ {ta+36*tp} 0 {ta+36*tp+40e-12} {vdd}
+ {ta+51.5*tp} {vdd} {ta+51.5*tp+40e-12} 0
+ {ta+67*tp} 0 {ta+67*tp+40e-12} {vdd}
+ {ta+96.5*tp} {vdd} {ta+96.5*tp+40e-12} 0)
Vshort3  short3  0  pwl(0 {vdd}
+ {ta+4*tp} {vdd} {ta+4*tp+40e-12} 0
+ {ta+10.5*tp} 0 {ta+10.5*tp+40e-12} {vdd}
+ {ta+17*tp} {vdd} {ta+17*tp+40e-12} 0
+ {ta+36*tp} 0 {ta+36*tp+40e-12} {vdd}
+ {ta+51.5*tp} {vdd} {ta+51.5*tp+40e-12} 0
+ {ta+78.5*tp} 0 {ta+78.5*tp+40e-12} {vdd}
+ {ta+88*tp} {vdd} {ta+88*tp+40e-12} 0
+ {ta+96.5*tp} 0 {ta+96.5*tp+40e-12} {vdd}
+ {ta+103.5*tp} {vdd} {ta+103.5*tp+40e-12} 0)
Vshort4  short4  0  pwl(0 0
+ {ta+24.5*tp} 0 {ta+24.5*tp+40e-12} {vdd}
+ {ta+36*tp} {vdd} {ta+36*tp+40e-12} 0
+ {ta+51.5*tp} 0 {ta+51.5*tp+40e-12} {vdd}
+ {ta+67*tp} {vdd} {ta+67*tp+40e-12} 0
+ {ta+103.5*tp} 0 {ta+103.5*tp+40e-12} {vdd})

* pick a sequence, then a kit buffer for real edges
Bsel0    word0  0      v = v(long0)*(1-{seq}) + v(short0)*{seq}
Bsel1    word1  0      v = v(long1)*(1-{seq}) + v(short1)*{seq}
Bsel2    word2  0      v = v(long2)*(1-{seq}) + v(short2)*{seq}
Bsel3    word3  0      v = v(long3)*(1-{seq}) + v(short3)*{seq}
Bsel4    word4  0      v = v(long4)*(1-{seq}) + v(short4)*{seq}
Xwb0     word0  0 0 vdrv vdrv w0  sky130_fd_sc_hd__buf_1
Xwb1     word1  0 0 vdrv vdrv w1  sky130_fd_sc_hd__buf_1
Xwb2     word2  0 0 vdrv vdrv w2  sky130_fd_sc_hd__buf_1
Xwb3     word3  0 0 vdrv vdrv w3  sky130_fd_sc_hd__buf_1
Xwb4     word4  0 0 vdrv vdrv w4  sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Divider and its load
* ------------------------------------------------------------------------------

Xdut     vco_p vco_n w0 w1 w2 w3 w4 div_out ib_cml ib_c2c rst_n vdda 0 vddd 0  divider
* phase detector input
Xpfd     div_out 0 0 0 vdrv vdrv pfd_q  sky130_fd_sc_hd__dfxtp_1
