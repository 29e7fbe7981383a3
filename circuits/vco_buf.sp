.subckt vco_buf vdd vss inp inn ck ckb

* trip-point replica
Nrepp trip trip vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1 fin: half the first stage, same trip point
Nrepn trip trip vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1 fin: half the first stage, same trip point

* ac coupling
Ccp inp gp {10f*cap_scale} $ 5x the first stage's input with miller
Ccn inn gn {10f*cap_scale} $ 5x the first stage's input with miller
Rbp trip gp {100k*res_scale} $ 1 ns with the coupling cap, far below the ring
Rbn trip gn {100k*res_scale} $ 1 ns with the coupling cap, far below the ring

* ck path
Np1p xp gp vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ 2 fins: small load on the ring
Nn1p xp gp vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ 2 fins: small load on the ring
Np2p ck xp vdd vdd pmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07 $ 8 fins: divider, counter and driver gates on ck
Nn2p ck xp vss vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07 $ 8 fins: divider, counter and driver gates on ck

* ckb path, a copy of the ck path so the ring sees equal loads
Np1n xn gn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ 2 fins: small load on the ring
Nn1n xn gn vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ 2 fins: small load on the ring
Np2n ckb xn vdd vdd pmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07 $ 8 fins: matches the ck path
Nn2n ckb xn vss vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07 $ 8 fins: matches the ck path

* wire loads
Cw_trip trip vss {0.15f*wire_scale}
Cw_gp gp vss {0.15f*wire_scale}
Cw_gn gn vss {0.15f*wire_scale}
Cw_xp xp vss {0.15f*wire_scale}
Cw_xn xn vss {0.15f*wire_scale}
.ends
