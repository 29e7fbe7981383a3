* behavioural oscillator: phase integrator with a quadratic tuning fit
* f(v) = f0 + k1 (v - v0) + k2 (v - v0)^2, fitted per band and corner from the vco bench
.subckt vco_beh vdd vss vctrl ck ckb f0=4.4125e9 k1=-1.5e9 k2=0 v0=0.35 phase0=0
* phase in cycles; 1 F integrates the frequency
Gphase vss phase cur={f0 + k1*(v(vctrl)-v0) + k2*(v(vctrl)-v0)*(v(vctrl)-v0)}
Cphase phase vss 1 ic={phase0}
Bck ck vss v={v(vdd)*0.5*(1 + tanh(8*sin(2*pi*v(phase))))}
Bckb ckb vss v={v(vdd)*0.5*(1 - tanh(8*sin(2*pi*v(phase))))}
.ends vco_beh
