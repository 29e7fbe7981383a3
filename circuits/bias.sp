.subckt bias vdd vss en gain2 gain1 gain0 psel1 psel0 vbn vbp vbpv vpre

* logic inverters
Nenablep enable_b en vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07
Nenablen enable_b en vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07
Ngain0p gain0_b gain0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Ngain0n gain0_b gain0 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Ngain1p gain1_b gain1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Ngain1n gain1_b gain1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Npsel0p psel0_b psel0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Npsel0n psel0_b psel0 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07

* core, i = vgs(Ncoren1) / Rcore
* Ncoren1's density sets the temperature slope that holds the ring frequency
Ncorep2 core_p core_p vdd vdd pmos_slvt l=672n nfin=320 asej=4.48e-13 adej=4.48e-13 psej=1.738e-05 pdej=1.738e-05 $ slvt leaves Ncoren2 its vds at 0.665 V and -40 C
Ncorep1 core_x core_p vdd vdd pmos_slvt l=672n nfin=320 asej=4.48e-13 adej=4.48e-13 psej=1.738e-05 pdej=1.738e-05
Ncoren2 core_p core_x core_y vss nmos_slvt l=42n nfin=48 asej=6.72e-14 adej=6.72e-14 psej=2.692e-06 pdej=2.692e-06 $ follower onto Rcore
Ncoren1 core_x core_y vss vss nmos_slvt l=336n nfin=112 asej=1.568e-13 adej=1.568e-13 psej=6.148e-06 pdej=6.148e-06 $ near 0.45 uA a fin, long and wide for matching
Rcore core_y vss {4.8k*res_scale}

* start-up
Nkickp kick enable_b vdd vdd pmos_rvt l=336n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ weak pull-up
Nkickn kick core_y vss vss nmos_slvt l=84n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07 $ outpulls Nkickp once the core runs
Nkickoff kick enable_b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Nkick core_p kick vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07

* power-down clamps
Noffcore core_p en vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Noffx core_x enable_b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Noffdac dac_n enable_b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Nofffeed feed_p en vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Noffvbp vbp en vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Noffvbn vbn enable_b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Noffvbpvref vbpv_ref enable_b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Noffsub sub_n enable_b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Noffvbpv vbpv en vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Noffvpre vpre enable_b vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07

* gain dac, first stage: gain0 and gain1 add 0.21 and 0.45 of the base
* long devices at the core's density, all mirrors of Ncorep2
Ndacbase dac_base core_p vdd vdd pmos_slvt l=672n nfin=320 asej=4.48e-13 adej=4.48e-13 psej=1.738e-05 pdej=1.738e-05
Ndac0 dac_0 core_p vdd vdd pmos_slvt l=672n nfin=68 asej=9.52e-14 adej=9.52e-14 psej=3.772e-06 pdej=3.772e-06
Ndac1 dac_1 core_p vdd vdd pmos_slvt l=672n nfin=144 asej=2.016e-13 adej=2.016e-13 psej=7.876e-06 pdej=7.876e-06
Nswbase dac_base enable_b dac_n vdd pmos_slvt l=21n nfin=32 asej=4.48e-14 adej=4.48e-14 psej=1.828e-06 pdej=1.828e-06 $ same drop as the switched units
Nsw0 dac_0 gain0_b dac_n vdd pmos_slvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07
Nsw1 dac_1 gain1_b dac_n vdd pmos_slvt l=21n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-07 pdej=9.64e-07
Ndacn dac_n dac_n vss vss nmos_slvt l=672n nfin=96 asej=1.344e-13 adej=1.344e-13 psej=5.284e-06 pdej=5.284e-06 $ slvt keeps its vgs near the vds of its copies

* gain dac, second stage: gain2 doubles
Nloadbase vbp_base dac_n vss vss nmos_slvt l=672n nfin=416 asej=5.824e-13 adej=5.824e-13 psej=2.256e-05 pdej=2.256e-05 $ a pdpi unit current in the load copy at code 3
Nload2 vbp_2 dac_n vss vss nmos_slvt l=672n nfin=416 asej=5.824e-13 adej=5.824e-13 psej=2.256e-05 pdej=2.256e-05
Nswloadbase vbp en vbp_base vss nmos_rvt l=21n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-06 pdej=3.556e-06
Nswload2 vbp gain2 vbp_2 vss nmos_rvt l=21n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-06 pdej=3.556e-06
Nfeedbase feed_base dac_n vss vss nmos_slvt l=672n nfin=96 asej=1.344e-13 adej=1.344e-13 psej=5.284e-06 pdej=5.284e-06
Nfeed2 feed_2 dac_n vss vss nmos_slvt l=672n nfin=96 asej=1.344e-13 adej=1.344e-13 psej=5.284e-06 pdej=5.284e-06
Nswfeedbase feed_p en feed_base vss nmos_rvt l=21n nfin=32 asej=4.48e-14 adej=4.48e-14 psej=1.828e-06 pdej=1.828e-06
Nswfeed2 feed_p gain2 feed_2 vss nmos_rvt l=21n nfin=32 asej=4.48e-14 adej=4.48e-14 psej=1.828e-06 pdej=1.828e-06

* detector bias
Nvbp vbp vbp vdd vdd pmos_lvt l=84n nfin=256 asej=3.584e-13 adej=3.584e-13 psej=1.392e-05 pdej=1.392e-05 $ the density of the pdpi loads, large for matching
Nfeedp feed_p feed_p vdd vdd pmos_slvt l=672n nfin=304 asej=4.256e-13 adej=4.256e-13 psej=1.652e-05 pdej=1.652e-05 $ low density leaves its copies saturated near 0.2 V
Nvbnfeed vbn feed_p vdd vdd pmos_slvt l=672n nfin=696 asej=9.744e-13 adej=9.744e-13 psej=3.768e-05 pdej=3.768e-05
Nvbn vbn vbn vss vss nmos_rvt l=336n nfin=256 asej=3.584e-13 adej=3.584e-13 psej=1.392e-05 pdej=1.392e-05 $ sixteen pdpi unit tails, large for matching

* oscillator source bias
Nvbpvsrc vbpv_ref core_p vdd vdd pmos_slvt l=672n nfin=448 asej=6.272e-13 adej=6.272e-13 psej=2.429e-05 pdej=2.429e-05
Nvbpvref vbpv_ref vbpv_ref vss vss nmos_slvt l=672n nfin=48 asej=6.72e-14 adej=6.72e-14 psej=2.692e-06 pdej=2.692e-06 $ slvt keeps its vgs near the vds of Nvbpvfeed
Nvbpvfeed vbpv vbpv_ref vss vss nmos_slvt l=672n nfin=267 asej=3.738e-13 adej=3.738e-13 psej=1.452e-05 pdej=1.452e-05 $ saturates with vbpv near 0.2 V at ss
Nvbpv vbpv vbpv vdd vdd pmos_slvt l=168n nfin=128 asej=1.792e-13 adej=1.792e-13 psej=7.012e-06 pdej=7.012e-06 $ the density of the ring's fixed source, large for matching

* supply trim: takes from the ring's source a current that rises with vdd, to cancel
* the rise of the vctrl source's current with vdd
Nsubon sub_top enable_b vdd vdd pmos_slvt l=21n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-07 pdej=9.64e-07
Rsub sub_top sub_n {5k*res_scale}
Nsubd sub_n sub_n vss vss nmos_rvt l=672n nfin=20 asej=2.8e-14 adej=2.8e-14 psej=1.18e-06 pdej=1.18e-06 $ dense, so that its vgs barely moves with temperature
Nsub vbpv_ref sub_n vss vss nmos_rvt l=672n nfin=20 asej=2.8e-14 adej=2.8e-14 psej=1.18e-06 pdej=1.18e-06

* preset ladder, 100 ohm at vpre so that the steps settle on C1 within 20 ns
Nladderp ladder_top enable_b vdd vdd pmos_slvt l=21n nfin=336 asej=4.704e-13 adej=4.704e-13 psej=1.824e-05 pdej=1.824e-05 $ about 25 mV at the ladder current
Rtop ladder_top vpre {200*res_scale}
Rbottom vpre ladder_bottom {200*res_scale}
Nladdern ladder_bottom en vss vss nmos_slvt l=21n nfin=252 asej=3.528e-13 adej=3.528e-13 psej=1.371e-05 pdej=1.371e-05 $ matches the drop of Nladderp

* calibration steps, about 64 pdpi unit tails into the ladder
Nstepup step_up feed_p vdd vdd pmos_slvt l=672n nfin=2850 asej=3.99e-12 adej=3.99e-12 psej=0.000154 pdej=0.000154
Nswup step_up psel0_b vpre vdd pmos_slvt l=21n nfin=384 asej=5.376e-13 adej=5.376e-13 psej=2.084e-05 pdej=2.084e-05
Nstepdown step_down vbn vss vss nmos_rvt l=336n nfin=1026 asej=1.436e-12 adej=1.436e-12 psej=5.55e-05 pdej=5.55e-05
Nswdown step_down psel1 vpre vss nmos_slvt l=21n nfin=384 asej=5.376e-13 adej=5.376e-13 psej=2.084e-05 pdej=2.084e-05

* wire loads
Cw_enable_b enable_b vss {0.15f*wire_scale}
Cw_gain0_b gain0_b vss {0.15f*wire_scale}
Cw_gain1_b gain1_b vss {0.15f*wire_scale}
Cw_psel0_b psel0_b vss {0.15f*wire_scale}
Cw_core_p core_p vss {0.15f*wire_scale}
Cw_core_x core_x vss {0.15f*wire_scale}
Cw_core_y core_y vss {0.15f*wire_scale}
Cw_kick kick vss {0.15f*wire_scale}
Cw_dac_base dac_base vss {0.15f*wire_scale}
Cw_dac_0 dac_0 vss {0.15f*wire_scale}
Cw_dac_1 dac_1 vss {0.15f*wire_scale}
Cw_dac_n dac_n vss {0.15f*wire_scale}
Cw_vbp_base vbp_base vss {0.15f*wire_scale}
Cw_vbp_2 vbp_2 vss {0.15f*wire_scale}
Cw_feed_base feed_base vss {0.15f*wire_scale}
Cw_feed_2 feed_2 vss {0.15f*wire_scale}
Cw_feed_p feed_p vss {0.15f*wire_scale}
Cw_vbpv_ref vbpv_ref vss {0.15f*wire_scale}
Cw_sub_top sub_top vss {0.15f*wire_scale}
Cw_sub_n sub_n vss {0.15f*wire_scale}
Cw_ladder_top ladder_top vss {0.15f*wire_scale}
Cw_ladder_bottom ladder_bottom vss {0.15f*wire_scale}
Cw_step_up step_up vss {0.15f*wire_scale}
Cw_step_down step_down vss {0.15f*wire_scale}
.ends
