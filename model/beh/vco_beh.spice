* ------------------------------------------------------------------------------
* vco_beh.spice    behavioural oscillator, curve of one band
* ------------------------------------------------------------------------------

* A quadrature pair of integrators with amplitude control, rather than a phase
* integrator, because a phase that grows to thousands of cycles makes the
* relative tolerance of the simulator worth whole cycles.
* f0, kv1 and kv2 give the curve of band code0 around vfit; other codes move it
* by step per code. cm and swing set each output's centre and half swing.
.subckt vco_beh vctrl trk vmid band0 band1 band2 band3 en ib vco_p vco_n vdda vssa
+ f0=1.4e9 kv1=0.84e9 kv2=0 vfit=1.025 code0=0 step=0.03 cm=1.3 swing=0.2
.func on(x) {1/(1+exp(-(x-0.9)/0.02))}

* Tuning curve
bcode code vssa v = on(v(band0)) + 2*on(v(band1)) + 4*on(v(band2)) + 8*on(v(band3))
bfreq freq vssa v = 1e-9 * ({f0} + {kv1}*(v(vctrl)-{vfit}) + {kv2}*(v(vctrl)-{vfit})*(v(vctrl)-{vfit}))
+ * (1 - {step}*(v(code)-{code0}))
bomega omega vssa v = 6.283185307 * v(freq)

* Quadrature integrators
bx vssa x i = 1e-3 * (v(omega)*v(y) + 0.2*v(omega)*v(x)*(1 - v(x)*v(x) - v(y)*v(y))) * on(v(en))
by vssa y i = -1e-3 * v(omega)*v(x) * on(v(en))
cx x vssa 1e-12
cy y vssa 1e-12
rx x vssa 1e9
ry y vssa 1e9
ikick vssa x pulse(0 1m 1.5n 10p 10p 100p 1)

* Outputs
bp p_ideal vssa v = {cm} + {swing}*tanh(2*v(x))/tanh(2)
bn n_ideal vssa v = {cm} - {swing}*tanh(2*v(x))/tanh(2)
rp p_ideal vco_p 200
rn n_ideal vco_n 200
rib vdda ib 40k
.ends vco_beh
