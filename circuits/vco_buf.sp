.subckt vco_buf vdd vss inp inn ck ckb

* trip-point replica
Nrepp trip trip vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ half the first stage, same trip point
Nrepn trip trip vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ half the first stage, same trip point

* ac coupling
Ccp inp gp {10f*cap_scale} $ several times the first stage's input with miller
Ccn inn gn {10f*cap_scale} $ several times the first stage's input with miller
Rbp trip gp {100k*res_scale} $ 1 ns with the coupling cap, far below the ring
Rbn trip gn {100k*res_scale} $ 1 ns with the coupling cap, far below the ring

* first stage
Np1p xp gp vdd vdd pmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-07 pdej=3.16e-07 $ 4 fins: drives the output stage
Nn1p xp gp vss vss nmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-07 pdej=3.16e-07 $ 4 fins: drives the output stage
Np1n xn gn vdd vdd pmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-07 pdej=3.16e-07 $ 4 fins: drives the output stage
Nn1n xn gn vss vss nmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-07 pdej=3.16e-07 $ 4 fins: drives the output stage

* weak cross-coupled pair holds xp and xn complementary, so the duty cycle follows
* the crossing of inp and inn rather than the ring's unequal rise and fall.
* at 2 fins the pair held xp part way when the ring swung only 0.22 V (ss, 125 C, passives
* at -20 %, code 0, top of the window), and at twice the wire loads ck lost its swing near 5 GHz
Nxpp xp xn vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1 fin: a quarter of the first stage
Nxpn xp xn vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1 fin: a quarter of the first stage
Nxnp xn xp vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1 fin: a quarter of the first stage
Nxnn xn xp vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1 fin: a quarter of the first stage

* output stages, equal so the ring sees equal loads
Np2p ck xp vdd vdd pmos_rvt l=21n nfin=12 asej=1.68e-14 adej=1.68e-14 psej=7.48e-07 pdej=7.48e-07 $ 12 fins: divider, counter and driver gates on ck
Nn2p ck xp vss vss nmos_rvt l=21n nfin=12 asej=1.68e-14 adej=1.68e-14 psej=7.48e-07 pdej=7.48e-07 $ 12 fins: divider, counter and driver gates on ck
Np2n ckb xn vdd vdd pmos_rvt l=21n nfin=12 asej=1.68e-14 adej=1.68e-14 psej=7.48e-07 pdej=7.48e-07 $ 12 fins: matches the ck stage
Nn2n ckb xn vss vss nmos_rvt l=21n nfin=12 asej=1.68e-14 adej=1.68e-14 psej=7.48e-07 pdej=7.48e-07 $ 12 fins: matches the ck stage

* wire loads
Cw_trip trip vss {0.15f*wire_scale}
Cw_gp gp vss {0.15f*wire_scale}
Cw_gn gn vss {0.15f*wire_scale}
Cw_xp xp vss {0.15f*wire_scale}
Cw_xn xn vss {0.15f*wire_scale}
.ends
