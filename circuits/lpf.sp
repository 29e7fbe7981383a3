.subckt lpf vdd vctrl vss pre vpre

Rzero vctrl zero {1.6k*res_scale}
C1 zero vss {35p*cap_scale}
C2 vctrl vss {1.2p*cap_scale}

* preset
Nprep pre_b pre vdd vdd pmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ drives the switch gates
Npren pre_b pre vss vss nmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nzeron zero pre vpre vss nmos_slvt l=21n nfin=48 asej=6.72e-14 adej=6.72e-14 psej=2.692e-6 pdej=2.692e-6 $ about 200 ohm at mid-rail
Nzerop zero pre_b vpre vdd pmos_slvt l=21n nfin=48 asej=6.72e-14 adej=6.72e-14 psej=2.692e-6 pdej=2.692e-6
Nctrln vctrl pre vpre vss nmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ only C2 behind it
Nctrlp vctrl pre_b vpre vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7

* wire loads
Cw_zero zero vss {0.15f*wire_scale}
Cw_pre_b pre_b vss {0.15f*wire_scale}
.ends
