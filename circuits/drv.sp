.subckt drv vdd vss in out

* taper of about 4 into the sampling load

N1p a1 in vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ 2 fins: light load on ck
N1n a1 in vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ 2 fins: light load on ck
N2p a2 a1 vdd vdd pmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07 $ 8 fins: taper
N2n a2 a1 vss vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07 $ 8 fins: taper
N3p a3 a2 vdd vdd pmos_rvt l=21n nfin=32 asej=4.48e-14 adej=4.48e-14 psej=1.828e-06 pdej=1.828e-06 $ 32 fins: taper
N3n a3 a2 vss vss nmos_rvt l=21n nfin=28 asej=3.92e-14 adej=3.92e-14 psej=1.612e-06 pdej=1.612e-06 $ 28 fins: taper, nmos slightly smaller to centre the duty cycle
N4p out a3 vdd vdd pmos_rvt l=21n nfin=128 asej=1.792e-13 adej=1.792e-13 psej=7.012e-06 pdej=7.012e-06 $ 128 fins: under 21 ps into 70 fF at ss
N4n out a3 vss vss nmos_rvt l=21n nfin=108 asej=1.512e-13 adej=1.512e-13 psej=5.932e-06 pdej=5.932e-06 $ 108 fins: pmos-to-nmos ratio centres the duty cycle

* wire loads
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_a3 a3 vss {0.15f*wire_scale}
.ends
