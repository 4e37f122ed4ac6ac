* ------------------------------------------------------------------------------
* cp_beh.spice    behavioural charge pump for loop bring-up
* ------------------------------------------------------------------------------

.subckt cp_beh up upb dn dnb miss freeze psel0 psel1 trim0 trim1 trim2 trim3 ib vmid vwin_lo vwin_hi vctrl_cp vlo vhi vdda vssa
.func on(x) {1/(1+exp(-(x-0.9)/0.02))}

bcode code vssa v = on(v(trim0)) + 2*on(v(trim1)) + 4*on(v(trim2)) + 8*on(v(trim3))
bpump vssa vctrl_cp i = 5u*(1+v(code)) * (on(v(up)) - on(v(dn))) * (1-on(v(freeze))) * (1-on(v(miss)))
bpreset vctrl_cp vssa i = (on(v(psel0))*(1-on(v(psel1)))*(v(vctrl_cp)-v(vwin_lo))
+ + on(v(psel1))*(1-on(v(psel0)))*(v(vctrl_cp)-v(vmid))
+ + on(v(psel0))*on(v(psel1))*(v(vctrl_cp)-v(vwin_hi))) / 1k
blo vlo vssa v = 1.8/(1+exp((v(vctrl_cp)-v(vwin_lo))/0.005))
bhi vhi vssa v = 1.8/(1+exp(-(v(vctrl_cp)-v(vwin_hi))/0.005))
rib vdda ib 40k
.ends cp_beh
