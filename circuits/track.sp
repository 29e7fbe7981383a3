.subckt track vdd vss en hold vctrl vpre vbpv trim

* logic inverters
Nenp enb en vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Nenn enb en vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Nholdbp hold_b hold vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Nholdbn hold_b hold vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07

* own bias, a copy of the vbpv diode, so that the trim range follows the ring current
Nbiason bias_s enb vdd vdd pmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-07 pdej=3.16e-07 $ cuts the copy while en is low, a few mV at 9 uA
Nbiasp nbias vbpv bias_s vdd pmos_slvt l=168n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-07 pdej=3.16e-07 $ 1/32 of the vbpv diode
Nbiasn nbias nbias vss vss nmos_slvt l=168n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-06 pdej=1.396e-06 $ low density, so that a one-fin long copy gives the ota about 0.1 uA

* power-down clamps
Noffbias nbias enb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Noffsrc src en vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Noffup ota_up en vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Noffdown ota_down en vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07

* ota, vctrl against vpre into the integrator
* a tail of about 0.1 uA keeps gm near 1.1 to 2.1 uS, so that a 15 pF integrator sits far below the loop
* three mirrors let trim swing to within about 0.1 V of either rail whatever vctrl is
Nota ota_s nbias vss vss nmos_slvt l=672n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Ninp ota_up vctrl ota_s vss nmos_lvt l=168n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-07 pdej=3.16e-07 $ lvt in weak inversion leaves the tail its vds from -40 to 125 C
Ninm ota_down vpre ota_s vss nmos_lvt l=168n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-07 pdej=3.16e-07
Nupd ota_up ota_up vdd vdd pmos_slvt l=672n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ long for output resistance
Nupo trim ota_up vdd vdd pmos_slvt l=672n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Ndownd ota_down ota_down vdd vdd pmos_slvt l=672n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Ndowno ota_sink ota_down vdd vdd pmos_slvt l=672n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Nsinkd ota_sink ota_sink vss vss nmos_slvt l=672n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Nsinko trim ota_sink vss vss nmos_slvt l=672n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Cint trim vss {15p*cap_scale}

* hold at vpre while hold is high, so that band search and calibration see the nominal ring
* 24 lvt fins preset the 15 pF integrator within 90 ns of enable at ss. with 2 rvt fins trim
* still lagged vpre by 50 mV at 300 ns, and the ring counted in the coarse window and band search
* ran 2 % off its settled frequency
Nholdn trim hold vpre vss nmos_lvt l=21n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-06 pdej=1.396e-06
Nholdp trim hold_b vpre vdd pmos_lvt l=21n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-06 pdej=1.396e-06

* steering pair
* a trim above vpre sources into vbpv and slows the ring, and the net current is zero at trim = vpre
Ntail steer nbias vss vss nmos_slvt l=168n nfin=160 asej=2.24e-13 adej=2.24e-13 psej=8.74e-06 pdej=8.74e-06 $ about 20 % of the vbpv diode current, for +13 to +23 % and -11 to -17 % of the ring source
Nup src trim steer vss nmos_slvt l=84n nfin=48 asej=6.72e-14 adej=6.72e-14 psej=2.692e-06 pdej=2.692e-06 $ weak inversion keeps the steer node low enough for the tail at ss and -40 C
Ndown vbpv vpre steer vss nmos_slvt l=84n nfin=48 asej=6.72e-14 adej=6.72e-14 psej=2.692e-06 pdej=2.692e-06 $ 84n against the drain voltages, which differ between the pair
Nsrcd src src vdd vdd pmos_slvt l=168n nfin=21 asej=2.94e-14 adej=2.94e-14 psej=1.234e-06 pdej=1.234e-06 $ near the vbpv diode's density at full current, so src stays above steer and Ndown turns off
Nsrc vbpv src vdd vdd pmos_slvt l=168n nfin=20 asej=2.8e-14 adej=2.8e-14 psej=1.18e-06 pdej=1.18e-06 $ one fin fewer than Nsrcd takes out the pair's offset at balance, within 0.3 % of the ring source

* wire loads
Cw_enb enb vss {0.15f*wire_scale}
Cw_hold_b hold_b vss {0.15f*wire_scale}
Cw_bias_s bias_s vss {0.15f*wire_scale}
Cw_nbias nbias vss {0.15f*wire_scale}
Cw_ota_s ota_s vss {0.15f*wire_scale}
Cw_ota_up ota_up vss {0.15f*wire_scale}
Cw_ota_down ota_down vss {0.15f*wire_scale}
Cw_ota_sink ota_sink vss {0.15f*wire_scale}
Cw_trim trim vss {0.15f*wire_scale}
Cw_steer steer vss {0.15f*wire_scale}
Cw_src src vss {0.15f*wire_scale}
.ends
