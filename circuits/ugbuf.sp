.subckt ugbuf vdd vss vbn in out

* the pairs hold only the mean of dmy, and this capacitor takes the dmy leg's 1 GHz
* current, so dmy ripples as much as out but in anti-phase
Cripple out vss {1.2p*cap_scale}

* nmos pair, upper half of the window
Nntail ntail vbn vss vss nmos_rvt l=336n nfin=32 asej=4.48e-14 adej=4.48e-14 psej=1.828e-6 pdej=1.828e-6 $ 2 units
Nnin nmirror in ntail vss nmos_slvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7 $ weak inversion keeps vgs near 0.2 V
Nnfb out out ntail vss nmos_slvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7 $ matches Nnin
Nnmirror nmirror nmirror vdd vdd pmos_lvt l=42n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7
Nnout out nmirror vdd vdd pmos_lvt l=42n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7 $ matches Nnmirror

* pmos pair, lower half of the window
Npref pbias vbn vss vss nmos_rvt l=336n nfin=32 asej=4.48e-14 adej=4.48e-14 psej=1.828e-6 pdej=1.828e-6 $ 2 units
Npbias pbias pbias vdd vdd pmos_lvt l=42n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7
Nptail ptail pbias vdd vdd pmos_lvt l=42n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7 $ 4 units
Npin pmirror in ptail vdd pmos_slvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7 $ weak inversion
Npfb out out ptail vdd pmos_slvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7 $ matches Npin
Npmirror pmirror pmirror vss vss nmos_rvt l=42n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7
Npout out pmirror vss vss nmos_rvt l=42n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7 $ matches Npmirror

* wire loads
Cw_ntail ntail vss {0.15f*wire_scale}
Cw_nmirror nmirror vss {0.15f*wire_scale}
Cw_pbias pbias vss {0.15f*wire_scale}
Cw_ptail ptail vss {0.15f*wire_scale}
Cw_pmirror pmirror vss {0.15f*wire_scale}
.ends
