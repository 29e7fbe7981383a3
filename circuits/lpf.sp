.subckt lpf vdd vctrl vss pre vpre

Rzero vctrl zero {1.6k*res_scale}
C1 zero vss {35p*cap_scale}
C2 vctrl vss {1.2p*cap_scale}

* preset
Nprep pre_b pre vdd vdd pmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7 $ drives the switch gates
Npren pre_b pre vss vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7
Nzeron zero pre vpre vss nmos_slvt l=21n nfin=96 asej=1.344e-13 adej=1.344e-13 psej=5.284e-6 pdej=5.284e-6 $ about 100 ohm at mid-rail, small against the source of vpre
Nzerop zero pre_b vpre vdd pmos_slvt l=21n nfin=96 asej=1.344e-13 adej=1.344e-13 psej=5.284e-6 pdej=5.284e-6
Nctrln vctrl pre vpre vss nmos_lvt l=21n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7 $ holds C2 against the parked detector's edges
Nctrlp vctrl pre_b vpre vdd pmos_lvt l=21n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7

* wire loads
Cw_zero zero vss {0.15f*wire_scale}
Cw_pre_b pre_b vss {0.15f*wire_scale}
.ends
