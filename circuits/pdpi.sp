.subckt pdpi vdd vss ref refb fba fbab fbb fbbb t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vbn vbp out dmy

* loads, also the charge pump
Nloadout out vbp vdd vdd pmos_lvt l=42n nfin=28 asej=3.92e-14 adej=3.92e-14 psej=1.612e-6 pdej=1.612e-6 $ half the detector current, 8x the bias copy
Nloaddmy dmy vbp vdd vdd pmos_lvt l=42n nfin=28 asej=3.92e-14 adej=3.92e-14 psej=1.612e-6 pdej=1.612e-6 $ matches Nloadout

* xor_a: out sinks while ref and fba differ
Nahi xa_hi fba tail_a vss nmos_slvt l=21n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-6 pdej=1.396e-6 $ carries all 16 units with about 20 mV drop
Nalo xa_lo fbab tail_a vss nmos_slvt l=21n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-6 pdej=1.396e-6 $ matches the hi leg
Nahiout out refb xa_hi vss nmos_slvt l=21n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-6 pdej=1.396e-6 $ as the lower pair
Nahidmy dmy ref xa_hi vss nmos_slvt l=21n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-6 pdej=1.396e-6 $ as the lower pair
Naloout out ref xa_lo vss nmos_slvt l=21n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-6 pdej=1.396e-6 $ as the lower pair
Nalodmy dmy refb xa_lo vss nmos_slvt l=21n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-6 pdej=1.396e-6 $ as the lower pair

* xor_b: out sinks while ref and fbb differ
Nbhi xb_hi fbb tail_b vss nmos_slvt l=21n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-6 pdej=1.396e-6 $ carries all 16 units with about 20 mV drop
Nblo xb_lo fbbb tail_b vss nmos_slvt l=21n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-6 pdej=1.396e-6 $ matches the hi leg
Nbhiout out refb xb_hi vss nmos_slvt l=21n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-6 pdej=1.396e-6 $ as the lower pair
Nbhidmy dmy ref xb_hi vss nmos_slvt l=21n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-6 pdej=1.396e-6 $ as the lower pair
Nbloout out ref xb_lo vss nmos_slvt l=21n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-6 pdej=1.396e-6 $ as the lower pair
Nblodmy dmy refb xb_lo vss nmos_slvt l=21n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-6 pdej=1.396e-6 $ as the lower pair

* unit 0
Ntail0 unit0 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ copy of the bias unit
Nsteer0b tail_b t0 unit0 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ about 15 mV at one unit
Nsteer0a tail_a t0_b unit0 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv0p t0_b t0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ drives one steering gate
Ninv0n t0_b t0 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* unit 1
Ntail1 unit1 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsteer1b tail_b t1 unit1 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nsteer1a tail_a t1_b unit1 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv1p t1_b t1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ninv1n t1_b t1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* unit 2
Ntail2 unit2 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsteer2b tail_b t2 unit2 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nsteer2a tail_a t2_b unit2 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv2p t2_b t2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ninv2n t2_b t2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* unit 3
Ntail3 unit3 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsteer3b tail_b t3 unit3 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nsteer3a tail_a t3_b unit3 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv3p t3_b t3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ninv3n t3_b t3 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* unit 4
Ntail4 unit4 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsteer4b tail_b t4 unit4 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nsteer4a tail_a t4_b unit4 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv4p t4_b t4 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ninv4n t4_b t4 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* unit 5
Ntail5 unit5 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsteer5b tail_b t5 unit5 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nsteer5a tail_a t5_b unit5 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv5p t5_b t5 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ninv5n t5_b t5 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* unit 6
Ntail6 unit6 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsteer6b tail_b t6 unit6 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nsteer6a tail_a t6_b unit6 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv6p t6_b t6 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ninv6n t6_b t6 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* unit 7
Ntail7 unit7 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsteer7b tail_b t7 unit7 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nsteer7a tail_a t7_b unit7 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv7p t7_b t7 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ninv7n t7_b t7 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* unit 8
Ntail8 unit8 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsteer8b tail_b t8 unit8 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nsteer8a tail_a t8_b unit8 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv8p t8_b t8 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ninv8n t8_b t8 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* unit 9
Ntail9 unit9 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsteer9b tail_b t9 unit9 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nsteer9a tail_a t9_b unit9 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv9p t9_b t9 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ninv9n t9_b t9 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* unit 10
Ntail10 unit10 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsteer10b tail_b t10 unit10 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nsteer10a tail_a t10_b unit10 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv10p t10_b t10 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ninv10n t10_b t10 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* unit 11
Ntail11 unit11 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsteer11b tail_b t11 unit11 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nsteer11a tail_a t11_b unit11 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv11p t11_b t11 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ninv11n t11_b t11 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* unit 12
Ntail12 unit12 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsteer12b tail_b t12 unit12 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nsteer12a tail_a t12_b unit12 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv12p t12_b t12 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ninv12n t12_b t12 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* unit 13
Ntail13 unit13 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsteer13b tail_b t13 unit13 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nsteer13a tail_a t13_b unit13 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv13p t13_b t13 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ninv13n t13_b t13 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* unit 14
Ntail14 unit14 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsteer14b tail_b t14 unit14 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nsteer14a tail_a t14_b unit14 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv14p t14_b t14 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ninv14n t14_b t14 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* unit 15
Ntail15 unit15 vbn vss vss nmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsteer15b tail_b t15 unit15 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Nsteer15a tail_a t15_b unit15 vss nmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7
Ninv15p t15_b t15 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ninv15n t15_b t15 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7

* wire loads
Cw_tail_a tail_a vss {0.15f*wire_scale}
Cw_tail_b tail_b vss {0.15f*wire_scale}
Cw_xa_hi xa_hi vss {0.15f*wire_scale}
Cw_xa_lo xa_lo vss {0.15f*wire_scale}
Cw_xb_hi xb_hi vss {0.15f*wire_scale}
Cw_xb_lo xb_lo vss {0.15f*wire_scale}
Cw_unit0 unit0 vss {0.15f*wire_scale}
Cw_t0_b t0_b vss {0.15f*wire_scale}
Cw_unit1 unit1 vss {0.15f*wire_scale}
Cw_t1_b t1_b vss {0.15f*wire_scale}
Cw_unit2 unit2 vss {0.15f*wire_scale}
Cw_t2_b t2_b vss {0.15f*wire_scale}
Cw_unit3 unit3 vss {0.15f*wire_scale}
Cw_t3_b t3_b vss {0.15f*wire_scale}
Cw_unit4 unit4 vss {0.15f*wire_scale}
Cw_t4_b t4_b vss {0.15f*wire_scale}
Cw_unit5 unit5 vss {0.15f*wire_scale}
Cw_t5_b t5_b vss {0.15f*wire_scale}
Cw_unit6 unit6 vss {0.15f*wire_scale}
Cw_t6_b t6_b vss {0.15f*wire_scale}
Cw_unit7 unit7 vss {0.15f*wire_scale}
Cw_t7_b t7_b vss {0.15f*wire_scale}
Cw_unit8 unit8 vss {0.15f*wire_scale}
Cw_t8_b t8_b vss {0.15f*wire_scale}
Cw_unit9 unit9 vss {0.15f*wire_scale}
Cw_t9_b t9_b vss {0.15f*wire_scale}
Cw_unit10 unit10 vss {0.15f*wire_scale}
Cw_t10_b t10_b vss {0.15f*wire_scale}
Cw_unit11 unit11 vss {0.15f*wire_scale}
Cw_t11_b t11_b vss {0.15f*wire_scale}
Cw_unit12 unit12 vss {0.15f*wire_scale}
Cw_t12_b t12_b vss {0.15f*wire_scale}
Cw_unit13 unit13 vss {0.15f*wire_scale}
Cw_t13_b t13_b vss {0.15f*wire_scale}
Cw_unit14 unit14 vss {0.15f*wire_scale}
Cw_t14_b t14_b vss {0.15f*wire_scale}
Cw_unit15 unit15 vss {0.15f*wire_scale}
Cw_t15_b t15_b vss {0.15f*wire_scale}
.ends
