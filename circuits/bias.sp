.subckt bias vdd vss en gain2 gain1 gain0 psel1 psel0 vbn vbp vbpv vpre

* enable
Nenablep enable_b en vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ drives the ladder switches
Nenablen enable_b en vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ drives the ladder switches

* constant-gm core
Ncorep1 core_n core_p vdd vdd pmos_rvt l=168n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7 $ long and wide for matching
Ncorep2 core_p core_p vdd vdd pmos_rvt l=168n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7 $ matches Ncorep1
Ncoren1 core_n core_n vss vss nmos_rvt l=168n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7 $ 10u reference, long and wide for matching
Ncoren2 core_p core_n core_s vss nmos_rvt l=168n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6 $ 4x Ncoren1 sets the gm ratio
Rcore core_s vss {5.4k*res_scale}

* start-up
Nkickp kick enable_b vdd vdd pmos_rvt l=84n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ weak pull-up
Nkickn kick core_n vss vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7 $ outpulls Nkickp once the core runs
Nkickoff kick enable_b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ logic only
Nkick core_p kick vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ a few uA starts the loop

* power-down clamps
Noffcore core_p en vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ clamp
Noffref core_n enable_b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ clamp
Noffvbp vbp en vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ clamp
Noffvbn vbn enable_b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ clamp
Noffvbpv vbpv en vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ clamp
Noffvpre vpre enable_b vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ clamp

* gain dac, 7 + 1 + 2 + 4 units
Ndacbase dac_base core_n vss vss nmos_rvt l=168n nfin=28 asej=3.92e-14 adej=3.92e-14 psej=1.612e-6 pdej=1.612e-6 $ 0.7 of the code 3 current
Ndac0 dac_0 core_n vss vss nmos_rvt l=168n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ lsb
Ndac1 dac_1 core_n vss vss nmos_rvt l=168n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7 $ 2 lsb
Ndac2 dac_2 core_n vss vss nmos_rvt l=168n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7 $ 4 lsb
Nswbase vbp en dac_base vss nmos_rvt l=21n nfin=14 asej=1.96e-14 adej=1.96e-14 psej=8.56e-7 pdej=8.56e-7 $ keeps the drop near 20 mV
Nsw0 vbp gain0 dac_0 vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ scaled with its dac device
Nsw1 vbp gain1 dac_1 vss nmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ scaled with its dac device
Nsw2 vbp gain2 dac_2 vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7 $ scaled with its dac device

* detector bias
Nvbp vbp vbp vdd vdd pmos_lvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7 $ the density of the pdpi loads, lvt leaves the dac 0.25 V
Nvbnfeed vbn vbp vdd vdd pmos_lvt l=84n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7 $ half the dac current, 12u at code 3
Nvbn vbn vbn vss vss nmos_rvt l=336n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7 $ copy of a pdpi unit tail, long for matching

* oscillator source bias
Nvbpvsrc vbpv_ref core_p vdd vdd pmos_rvt l=168n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7 $ half the core current
Nvbpvref vbpv_ref vbpv_ref vss vss nmos_slvt l=84n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-6 pdej=1.396e-6 $ 0.2u a fin keeps the copy near weak inversion
Nvbpvfeed vbpv vbpv_ref vss vss nmos_slvt l=84n nfin=90 asej=1.26e-13 adej=1.26e-13 psej=4.96e-6 pdej=4.96e-6 $ vbpv sits near 0.1 V at ss, so the copy must saturate at very low vds
Nvbpv vbpv vbpv vdd vdd pmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ the oscillator mirrors this device

* preset ladder
Nladderp ladder_top enable_b vdd vdd pmos_slvt l=21n nfin=192 asej=2.688e-13 adej=2.688e-13 psej=1.047e-5 pdej=1.047e-5 $ about 25 mV at the ladder current
Rtop ladder_top vpre {350*res_scale}
Rbottom vpre ladder_bottom {350*res_scale}
Nladdern ladder_bottom en vss vss nmos_slvt l=21n nfin=144 asej=2.016e-13 adej=2.016e-13 psej=7.876e-6 pdej=7.876e-6 $ matches the drop of Nladderp
Nupp ladder_up psel0_b ladder_top vdd pmos_slvt l=21n nfin=96 asej=1.344e-13 adej=1.344e-13 psej=5.284e-6 pdej=5.284e-6 $ small against Rup
Rup ladder_up vpre {300*res_scale}
Rdown vpre ladder_down {300*res_scale}
Ndownn ladder_down psel1 ladder_bottom vss nmos_slvt l=21n nfin=72 asej=1.008e-13 adej=1.008e-13 psej=3.988e-6 pdej=3.988e-6 $ small against Rdown
Npselp psel0_b psel0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ logic only
Npseln psel0_b psel0 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ logic only

* wire loads
Cw_enable_b enable_b vss {0.15f*wire_scale}
Cw_core_n core_n vss {0.15f*wire_scale}
Cw_core_p core_p vss {0.15f*wire_scale}
Cw_core_s core_s vss {0.15f*wire_scale}
Cw_kick kick vss {0.15f*wire_scale}
Cw_dac_base dac_base vss {0.15f*wire_scale}
Cw_dac_0 dac_0 vss {0.15f*wire_scale}
Cw_dac_1 dac_1 vss {0.15f*wire_scale}
Cw_dac_2 dac_2 vss {0.15f*wire_scale}
Cw_ladder_top ladder_top vss {0.15f*wire_scale}
Cw_ladder_bottom ladder_bottom vss {0.15f*wire_scale}
Cw_ladder_up ladder_up vss {0.15f*wire_scale}
Cw_ladder_down ladder_down vss {0.15f*wire_scale}
Cw_psel0_b psel0_b vss {0.15f*wire_scale}
Cw_vbpv_ref vbpv_ref vss {0.15f*wire_scale}
.ends
