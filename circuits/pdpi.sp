.subckt pdpi vdd vss ref refb fba fbab fbb fbbb t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vbn vbp out dmy park

* loads, also the charge pump, off while parked
Nloadout out load vdd vdd pmos_lvt l=84n nfin=62 asej=8.68e-14 adej=8.68e-14 psej=3.448e-6 pdej=3.448e-6 $ half the detector current, at the density of the vbp diode
Nloaddmy dmy load vdd vdd pmos_lvt l=84n nfin=62 asej=8.68e-14 adej=8.68e-14 psej=3.448e-6 pdej=3.448e-6 $ matches Nloadout
Nloadn load park_b vbp vss nmos_slvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ passes vbp to the load gates, no dc current
Nloadp load park vbp vdd pmos_slvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nloadoff load park_b vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* park
Nparkp park_b park vdd vdd pmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ drives Ntails and the load gate switches
Nparkn park_b park vss vss nmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ntails tails park_b vss vss nmos_rvt l=21n nfin=256 asej=3.584e-13 adej=3.584e-13 psej=1.392e-5 pdej=1.392e-5 $ 16 fins a unit, rvt leaks little while parked

* tail bias: the diode sits under a replica of the steering cascode, so it runs at the tails'
* vds and they carry its current anywhere in the window
Ncopy copy vbn vss vss nmos_rvt l=336n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7 $ copy of the bias unit
Nmirror copy copy vdd vdd pmos_lvt l=336n nfin=128 asej=1.792e-13 adej=1.792e-13 psej=7.012e-6 pdej=7.012e-6 $ lvt near weak inversion puts copy at the vds of the bias unit
Nmirrorout vtail copy vdd vdd pmos_lvt l=336n nfin=128 asej=1.792e-13 adej=1.792e-13 psej=7.012e-6 pdej=7.012e-6 $ matches Nmirror
Ncasref vtail vcas vtail_d vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7 $ puts the diode at the vds of the tails
Nvtail vtail_d vtail tails_ref vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6 $ density of a unit tail
Ntailsref tails_ref vdd vss vss nmos_rvt l=21n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7 $ same drop as one unit's share of Ntails

* cascode gate: the on steering switch is its tail's cascode, so out's 1 GHz ripple and dmy's
* wander no longer reach the tail's vds. an lvt diode at one unit's current density sits a
* steering switch's vgs plus about 0.1 V above ground at tt, ss and ff, which leaves the cascode
* in saturation at the window's low end.
Nmirrorcas vcas copy vdd vdd pmos_lvt l=336n nfin=512 asej=7.168e-13 adej=7.168e-13 psej=2.775e-5 pdej=2.775e-5 $ four units, so vcas is up within a few ns of a start
Ncasbias vcas vcas vss vss nmos_lvt l=84n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-6 pdej=1.396e-6
Ccas vcas vss {500f*cap_scale} $ the steering gates draw their charge from vcas when the weights change

* shared ref quad: out sinks while ref and the feedback differ
Nhiout out refb fb_hi vss nmos_slvt l=21n nfin=192 asej=2.688e-13 adej=2.688e-13 psej=1.047e-5 pdej=1.047e-5 $ all 16 units at about 10 mV, wide because its drop and edges set the INL at the low end
Nhidmy dmy ref fb_hi vss nmos_slvt l=21n nfin=192 asej=2.688e-13 adej=2.688e-13 psej=1.047e-5 pdej=1.047e-5 $ matches Nhiout
Nloout out ref fb_lo vss nmos_slvt l=21n nfin=192 asej=2.688e-13 adej=2.688e-13 psej=1.047e-5 pdej=1.047e-5 $ matches Nhiout
Nlodmy dmy refb fb_lo vss nmos_slvt l=21n nfin=192 asej=2.688e-13 adej=2.688e-13 psej=1.047e-5 pdej=1.047e-5 $ matches Nhiout

* unit 0
Ntail0 unit0 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6 $ 4x the area of the bias unit keeps its matching at 4x the W/L
Nsteer0a side0a t0_b unit0 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7 $ a cascode's offset moves its tail's vds, so it has 16 times the area of a 4-fin switch
Nsteer0b side0b t0_c unit0 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba0 fb_hi fba side0a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ one pair a unit, so the drop does not depend on the code
Nfbab0 fb_lo fbab side0a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb0 fb_hi fbb side0b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb0 fb_lo fbbb side0b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv0p t0_b t0 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ the steering gates swing from 0 to vcas, so a pull-up is driven by vcas alone. With 4 fins its offset halves, and the slowest gate of the ten seeds rises in 0.11 ns at ff and -40 C with high passives (0.88 ns with one fin)
Ninv0n t0_b t0 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf0p t0_c t0_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ not slvt, whose leakage at 125 C moved vcas by 2 mV with the code
Nbuf0n t0_c t0_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ lvt, its gate sees at most vcas

* unit 1
Ntail1 unit1 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nsteer1a side1a t1_b unit1 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nsteer1b side1b t1_c unit1 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba1 fb_hi fba side1a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbab1 fb_lo fbab side1a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb1 fb_hi fbb side1b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb1 fb_lo fbbb side1b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv1p t1_b t1 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv1n t1_b t1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf1p t1_c t1_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nbuf1n t1_c t1_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* unit 2
Ntail2 unit2 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nsteer2a side2a t2_b unit2 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nsteer2b side2b t2_c unit2 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba2 fb_hi fba side2a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbab2 fb_lo fbab side2a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb2 fb_hi fbb side2b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb2 fb_lo fbbb side2b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv2p t2_b t2 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv2n t2_b t2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf2p t2_c t2_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nbuf2n t2_c t2_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* unit 3
Ntail3 unit3 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nsteer3a side3a t3_b unit3 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nsteer3b side3b t3_c unit3 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba3 fb_hi fba side3a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbab3 fb_lo fbab side3a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb3 fb_hi fbb side3b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb3 fb_lo fbbb side3b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv3p t3_b t3 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv3n t3_b t3 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf3p t3_c t3_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nbuf3n t3_c t3_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* unit 4
Ntail4 unit4 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nsteer4a side4a t4_b unit4 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nsteer4b side4b t4_c unit4 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba4 fb_hi fba side4a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbab4 fb_lo fbab side4a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb4 fb_hi fbb side4b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb4 fb_lo fbbb side4b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv4p t4_b t4 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv4n t4_b t4 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf4p t4_c t4_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nbuf4n t4_c t4_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* unit 5
Ntail5 unit5 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nsteer5a side5a t5_b unit5 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nsteer5b side5b t5_c unit5 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba5 fb_hi fba side5a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbab5 fb_lo fbab side5a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb5 fb_hi fbb side5b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb5 fb_lo fbbb side5b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv5p t5_b t5 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv5n t5_b t5 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf5p t5_c t5_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nbuf5n t5_c t5_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* unit 6
Ntail6 unit6 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nsteer6a side6a t6_b unit6 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nsteer6b side6b t6_c unit6 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba6 fb_hi fba side6a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbab6 fb_lo fbab side6a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb6 fb_hi fbb side6b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb6 fb_lo fbbb side6b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv6p t6_b t6 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv6n t6_b t6 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf6p t6_c t6_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nbuf6n t6_c t6_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* unit 7
Ntail7 unit7 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nsteer7a side7a t7_b unit7 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nsteer7b side7b t7_c unit7 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba7 fb_hi fba side7a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbab7 fb_lo fbab side7a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb7 fb_hi fbb side7b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb7 fb_lo fbbb side7b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv7p t7_b t7 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv7n t7_b t7 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf7p t7_c t7_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nbuf7n t7_c t7_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* unit 8
Ntail8 unit8 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nsteer8a side8a t8_b unit8 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nsteer8b side8b t8_c unit8 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba8 fb_hi fba side8a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbab8 fb_lo fbab side8a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb8 fb_hi fbb side8b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb8 fb_lo fbbb side8b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv8p t8_b t8 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv8n t8_b t8 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf8p t8_c t8_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nbuf8n t8_c t8_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* unit 9
Ntail9 unit9 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nsteer9a side9a t9_b unit9 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nsteer9b side9b t9_c unit9 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba9 fb_hi fba side9a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbab9 fb_lo fbab side9a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb9 fb_hi fbb side9b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb9 fb_lo fbbb side9b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv9p t9_b t9 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv9n t9_b t9 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf9p t9_c t9_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nbuf9n t9_c t9_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* unit 10
Ntail10 unit10 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nsteer10a side10a t10_b unit10 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nsteer10b side10b t10_c unit10 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba10 fb_hi fba side10a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbab10 fb_lo fbab side10a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb10 fb_hi fbb side10b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb10 fb_lo fbbb side10b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv10p t10_b t10 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv10n t10_b t10 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf10p t10_c t10_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nbuf10n t10_c t10_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* unit 11
Ntail11 unit11 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nsteer11a side11a t11_b unit11 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nsteer11b side11b t11_c unit11 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba11 fb_hi fba side11a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbab11 fb_lo fbab side11a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb11 fb_hi fbb side11b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb11 fb_lo fbbb side11b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv11p t11_b t11 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv11n t11_b t11 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf11p t11_c t11_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nbuf11n t11_c t11_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* unit 12
Ntail12 unit12 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nsteer12a side12a t12_b unit12 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nsteer12b side12b t12_c unit12 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba12 fb_hi fba side12a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbab12 fb_lo fbab side12a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb12 fb_hi fbb side12b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb12 fb_lo fbbb side12b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv12p t12_b t12 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv12n t12_b t12 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf12p t12_c t12_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nbuf12n t12_c t12_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* unit 13
Ntail13 unit13 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nsteer13a side13a t13_b unit13 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nsteer13b side13b t13_c unit13 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba13 fb_hi fba side13a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbab13 fb_lo fbab side13a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb13 fb_hi fbb side13b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb13 fb_lo fbbb side13b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv13p t13_b t13 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv13n t13_b t13 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf13p t13_c t13_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nbuf13n t13_c t13_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* unit 14
Ntail14 unit14 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nsteer14a side14a t14_b unit14 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nsteer14b side14b t14_c unit14 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba14 fb_hi fba side14a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbab14 fb_lo fbab side14a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb14 fb_hi fbb side14b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb14 fb_lo fbbb side14b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv14p t14_b t14 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv14n t14_b t14 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf14p t14_c t14_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nbuf14n t14_c t14_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* unit 15
Ntail15 unit15 vtail tails vss nmos_rvt l=336n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nsteer15a side15a t15_b unit15 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nsteer15b side15b t15_c unit15 vss nmos_slvt l=84n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Nfba15 fb_hi fba side15a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbab15 fb_lo fbab side15a vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbb15 fb_hi fbb side15b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nfbbb15 fb_lo fbbb side15b vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv15p t15_b t15 vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv15n t15_b t15 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nbuf15p t15_c t15_b vcas vdd pmos_lvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nbuf15n t15_c t15_b vss vss nmos_lvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* wire loads
Cw_load load vss {0.15f*wire_scale}
Cw_park_b park_b vss {0.15f*wire_scale}
Cw_tails tails vss {0.15f*wire_scale}
Cw_copy copy vss {0.15f*wire_scale}
Cw_vtail vtail vss {0.15f*wire_scale}
Cw_vtail_d vtail_d vss {0.15f*wire_scale}
Cw_vcas vcas vss {0.15f*wire_scale}
Cw_tails_ref tails_ref vss {0.15f*wire_scale}
Cw_fb_hi fb_hi vss {0.15f*wire_scale}
Cw_fb_lo fb_lo vss {0.15f*wire_scale}
Cw_unit0 unit0 vss {0.15f*wire_scale}
Cw_side0a side0a vss {0.15f*wire_scale}
Cw_side0b side0b vss {0.15f*wire_scale}
Cw_t0_b t0_b vss {0.15f*wire_scale}
Cw_t0_c t0_c vss {0.15f*wire_scale}
Cw_unit1 unit1 vss {0.15f*wire_scale}
Cw_side1a side1a vss {0.15f*wire_scale}
Cw_side1b side1b vss {0.15f*wire_scale}
Cw_t1_b t1_b vss {0.15f*wire_scale}
Cw_t1_c t1_c vss {0.15f*wire_scale}
Cw_unit2 unit2 vss {0.15f*wire_scale}
Cw_side2a side2a vss {0.15f*wire_scale}
Cw_side2b side2b vss {0.15f*wire_scale}
Cw_t2_b t2_b vss {0.15f*wire_scale}
Cw_t2_c t2_c vss {0.15f*wire_scale}
Cw_unit3 unit3 vss {0.15f*wire_scale}
Cw_side3a side3a vss {0.15f*wire_scale}
Cw_side3b side3b vss {0.15f*wire_scale}
Cw_t3_b t3_b vss {0.15f*wire_scale}
Cw_t3_c t3_c vss {0.15f*wire_scale}
Cw_unit4 unit4 vss {0.15f*wire_scale}
Cw_side4a side4a vss {0.15f*wire_scale}
Cw_side4b side4b vss {0.15f*wire_scale}
Cw_t4_b t4_b vss {0.15f*wire_scale}
Cw_t4_c t4_c vss {0.15f*wire_scale}
Cw_unit5 unit5 vss {0.15f*wire_scale}
Cw_side5a side5a vss {0.15f*wire_scale}
Cw_side5b side5b vss {0.15f*wire_scale}
Cw_t5_b t5_b vss {0.15f*wire_scale}
Cw_t5_c t5_c vss {0.15f*wire_scale}
Cw_unit6 unit6 vss {0.15f*wire_scale}
Cw_side6a side6a vss {0.15f*wire_scale}
Cw_side6b side6b vss {0.15f*wire_scale}
Cw_t6_b t6_b vss {0.15f*wire_scale}
Cw_t6_c t6_c vss {0.15f*wire_scale}
Cw_unit7 unit7 vss {0.15f*wire_scale}
Cw_side7a side7a vss {0.15f*wire_scale}
Cw_side7b side7b vss {0.15f*wire_scale}
Cw_t7_b t7_b vss {0.15f*wire_scale}
Cw_t7_c t7_c vss {0.15f*wire_scale}
Cw_unit8 unit8 vss {0.15f*wire_scale}
Cw_side8a side8a vss {0.15f*wire_scale}
Cw_side8b side8b vss {0.15f*wire_scale}
Cw_t8_b t8_b vss {0.15f*wire_scale}
Cw_t8_c t8_c vss {0.15f*wire_scale}
Cw_unit9 unit9 vss {0.15f*wire_scale}
Cw_side9a side9a vss {0.15f*wire_scale}
Cw_side9b side9b vss {0.15f*wire_scale}
Cw_t9_b t9_b vss {0.15f*wire_scale}
Cw_t9_c t9_c vss {0.15f*wire_scale}
Cw_unit10 unit10 vss {0.15f*wire_scale}
Cw_side10a side10a vss {0.15f*wire_scale}
Cw_side10b side10b vss {0.15f*wire_scale}
Cw_t10_b t10_b vss {0.15f*wire_scale}
Cw_t10_c t10_c vss {0.15f*wire_scale}
Cw_unit11 unit11 vss {0.15f*wire_scale}
Cw_side11a side11a vss {0.15f*wire_scale}
Cw_side11b side11b vss {0.15f*wire_scale}
Cw_t11_b t11_b vss {0.15f*wire_scale}
Cw_t11_c t11_c vss {0.15f*wire_scale}
Cw_unit12 unit12 vss {0.15f*wire_scale}
Cw_side12a side12a vss {0.15f*wire_scale}
Cw_side12b side12b vss {0.15f*wire_scale}
Cw_t12_b t12_b vss {0.15f*wire_scale}
Cw_t12_c t12_c vss {0.15f*wire_scale}
Cw_unit13 unit13 vss {0.15f*wire_scale}
Cw_side13a side13a vss {0.15f*wire_scale}
Cw_side13b side13b vss {0.15f*wire_scale}
Cw_t13_b t13_b vss {0.15f*wire_scale}
Cw_t13_c t13_c vss {0.15f*wire_scale}
Cw_unit14 unit14 vss {0.15f*wire_scale}
Cw_side14a side14a vss {0.15f*wire_scale}
Cw_side14b side14b vss {0.15f*wire_scale}
Cw_t14_b t14_b vss {0.15f*wire_scale}
Cw_t14_c t14_c vss {0.15f*wire_scale}
Cw_unit15 unit15 vss {0.15f*wire_scale}
Cw_side15a side15a vss {0.15f*wire_scale}
Cw_side15b side15b vss {0.15f*wire_scale}
Cw_t15_b t15_b vss {0.15f*wire_scale}
Cw_t15_c t15_c vss {0.15f*wire_scale}
.ends
