* filter values for the fit tests

.subckt other a b
Rzero a b {1meg*res_scale}
.ends

.subckt lpf vdd vctrl vss pre vpre
Rzero vctrl zero {1.6k*res_scale}
C1 zero vss {35p*cap_scale}
C2 vctrl vss {1.2p*cap_scale}
.ends

.subckt suffixes a b
R1 a b {2meg*res_scale}
R2 a b {7*res_scale}
R3 a b {1.5K*res_scale}
R4 a b {2.2kohm*res_scale}
R5 a b {10m*res_scale}
C1 a b {3f*cap_scale}
C2 a b {4n*cap_scale}
C3 a b {5u*cap_scale}
C4 a b {2.5e-12*cap_scale}
C5 a b {0.5P*CAP_SCALE}
.ends

.subckt bad a b
Rplain a b 1.6k
Rwrong a b {1k*cap_scale}
Rword a b {abc*res_scale}
Rdots a b {1.2.3k*res_scale}
Rshort a b
Rtwice a b {1k*res_scale}
Rtwice a b {2k*res_scale}
.ends
