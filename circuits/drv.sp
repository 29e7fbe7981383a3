.subckt drv vdd vss in out

* taper of about 3 into the sampling load
N1p a1 in vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ 2 fins: light load on ck
N1n a1 in vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ 2 fins: light load on ck
N2p a2 a1 vdd vdd pmos_rvt l=21n nfin=6 asej=8.4e-15 adej=8.4e-15 psej=4.24e-07 pdej=4.24e-07 $ 6 fins: taper
N2n a2 a1 vss vss nmos_rvt l=21n nfin=5 asej=7e-15 adej=7e-15 psej=3.7e-07 pdej=3.7e-07 $ 5 fins: taper, nmos is the stronger
N3p a3 a2 vdd vdd pmos_rvt l=21n nfin=20 asej=2.8e-14 adej=2.8e-14 psej=1.18e-06 pdej=1.18e-06 $ 20 fins: taper
N3n a3 a2 vss vss nmos_rvt l=21n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-07 pdej=9.64e-07 $ 16 fins: taper, nmos is the stronger
N4p out a3 vdd vdd pmos_rvt l=21n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-06 pdej=3.556e-06 $ 64 fins: 20 ps edges into 60 fF
N4n out a3 vss vss nmos_rvt l=21n nfin=48 asej=6.72e-14 adej=6.72e-14 psej=2.692e-06 pdej=2.692e-06 $ 48 fins: 20 ps edges into 60 fF

* wire loads
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_a3 a3 vss {0.15f*wire_scale}
.ends
