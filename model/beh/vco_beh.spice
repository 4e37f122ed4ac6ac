* ------------------------------------------------------------------------------
* vco_beh.spice    behavioural oscillator for loop bring-up
* ------------------------------------------------------------------------------

* A quadrature pair of integrators with amplitude control, rather than a phase
* integrator, because a phase that grows to thousands of cycles makes the
* relative tolerance of the simulator worth whole cycles.
.subckt vco_beh vctrl band0 band1 band2 band3 en ib vco_p vco_n vdda vssa f0=1.4e9 step=0.03 kvf=0.6 vmid=1.025
.func on(x) {1/(1+exp(-(x-0.9)/0.02))}

bcode code vssa v = on(v(band0)) + 2*on(v(band1)) + 4*on(v(band2)) + 8*on(v(band3))
bomega omega vssa v = 6.283185307e-9 * {f0} * (1 - {step}*v(code)) * (1 + {kvf}*(v(vctrl)-{vmid}))
bx vssa x i = 1e-3 * (v(omega)*v(y) + 0.2*v(omega)*v(x)*(1 - v(x)*v(x) - v(y)*v(y))) * on(v(en))
by vssa y i = -1e-3 * v(omega)*v(x) * on(v(en))
cx x vssa 1e-12
cy y vssa 1e-12
rx x vssa 1e9
ry y vssa 1e9
ikick vssa x pulse(0 1m 1.5n 10p 10p 100p 1)

bp p_ideal vssa v = 1.3 + 0.2*tanh(3*v(x))
bn n_ideal vssa v = 1.3 - 0.2*tanh(3*v(x))
rp p_ideal vco_p 200
rn n_ideal vco_n 200
rib vdda ib 40k
.ends vco_beh
