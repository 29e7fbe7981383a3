.subckt tiny vdd vss in out
N1 out in vdd vdd pmos_rvt l=21n nfin=2
N2 out in vss vss nmos_rvt l=42n
R1 in mid {4k*res_scale}
.ends
