.subckt ugbuf vdd vss vbn in out

* the pairs hold only the mean of dmy, and this capacitor takes the dmy leg's 1 GHz
* current, so dmy ripples as much as out but in anti-phase
Cripple out vss {1.2p*cap_scale}

* The output takes the step in dmy's mean current when the weights change (up to about
* 30 uA), so both pairs run at 8 units for about 400 ohm at ss, and the slvt mirrors sit
* near the vds of the output at the end of the window where their half does the work.

* nmos pair, upper half of the window
Nntail ntail vbn vss vss nmos_rvt l=336n nfin=128 asej=1.792e-13 adej=1.792e-13 psej=7.012e-6 pdej=7.012e-6 $ 8 units
Nnin nmirror in ntail vss nmos_slvt l=42n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6 $ weak inversion keeps vgs near 0.2 V
Nnfb out out ntail vss nmos_slvt l=42n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6 $ matches Nnin
Nnmirror nmirror nmirror vdd vdd pmos_slvt l=168n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6 $ long against the vds step to out
Nnout out nmirror vdd vdd pmos_slvt l=168n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6 $ matches Nnmirror

* pmos pair, lower half of the window
Npref pbias vbn vss vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6 $ 4 units
Npbias pbias pbias vdd vdd pmos_lvt l=84n nfin=32 asej=4.48e-14 adej=4.48e-14 psej=1.828e-6 pdej=1.828e-6
Nptail ptail pbias vdd vdd pmos_lvt l=84n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6 $ 8 units
Npin pmirror in ptail vdd pmos_slvt l=42n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6 $ weak inversion
Npfb out out ptail vdd pmos_slvt l=42n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6 $ matches Npin
Npmirror pmirror pmirror vss vss nmos_slvt l=168n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6 $ long against the vds step to out
Npout out pmirror vss vss nmos_slvt l=168n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6 $ matches Npmirror

* wire loads
Cw_ntail ntail vss {0.15f*wire_scale}
Cw_nmirror nmirror vss {0.15f*wire_scale}
Cw_pbias pbias vss {0.15f*wire_scale}
Cw_ptail ptail vss {0.15f*wire_scale}
Cw_pmirror pmirror vss {0.15f*wire_scale}
.ends
