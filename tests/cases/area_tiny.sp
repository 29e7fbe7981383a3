.subckt tiny vdd vss in out
N1 out in vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 $ a comment
N2 out in vss vss nmos_rvt
+ l=42n nfin=1
R1 in mid {4k*res_scale}
C1 mid vss {2p*cap_scale}
Cw_out out vss {0.15f*wire_scale}
.ends
