.subckt lpf vdd vctrl vss pre vpre
Rzero vctrl zero {1.6k*res_scale}
C1 zero vss {35p*cap_scale}
C2 vctrl vss {1.2p*cap_scale}
Cw_zero zero vss {0.15f*wire_scale}
Cw_pre_b pre_b vss {0.15f*wire_scale}
.ends lpf
