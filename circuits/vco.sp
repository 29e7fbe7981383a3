.subckt vco vdd vss en pre vctrl vbpv cc1 cc0 bt14 bt13 bt12 bt11 bt10 bt9 bt8 bt7 bt6 bt5 bt4 bt3 bt2 bt1 bt0 outp outn

* enable
Nenp enb en vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1 fin: logic level only
Nenn enb en vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1 fin: logic level only

* coarse code decoder, switch a on from code 1, b from code 2, c at code 3
Ndecap1 dec_x cc1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Ndecap2 sa_b cc0 dec_x vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Ndecan1 sa_b cc1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Ndecan2 sa_b cc0 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Ndecbp sb_b cc1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Ndecbn sb_b cc1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Ndeccp1 sc_b cc1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Ndeccp2 sc_b cc0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Ndeccn1 sc_b cc1 dec_y vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Ndeccn2 dec_y cc0 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
* the stacks' inner nodes float at codes 0 and 3, which left ff at -40 C with no operating point;
* 10 Mohm holds each of them, tens of nA at most
Rdecx dec_x vdd {10meg*res_scale}
Rdecy dec_y vss {10meg*res_scale}

* source gates, held at vdd while disabled
Nfgn vbpv en gpass vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1 fin: passes a dc gate voltage
Nfgp vbpv enb gpass vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1 fin: passes a dc gate voltage
Nfgoff gfix en vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1 fin: holds the gate at vdd
Ncgn vctrl en gctl vss nmos_rvt l=21n nfin=3 asej=4.2e-15 adej=4.2e-15 psej=2.62e-07 pdej=2.62e-07 $ 3 fins: with the control source's gates it makes a pole near 1 GHz, above the vs pole
Ncgp vctrl enb gctl vdd pmos_rvt l=21n nfin=3 asej=4.2e-15 adej=4.2e-15 psej=2.62e-07 pdej=2.62e-07 $ 3 fins: with the control source's gates it makes a pole near 1 GHz, above the vs pole
Ncgoff gctl en vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1 fin: holds the gate at vdd

* gate filter
* the pass gate's and the bias mirrors' noise reach vs through Nfix, so they are cut near 1 MHz,
* well above the tracking loop's unity gain and below the loop bandwidth
Rfix gpass gfix {160k*res_scale} $ about 174 kohm with the pass gate at tt
Cfix gfix vdd {1p*cap_scale} $ small, so that the bias charges it within nanoseconds at enable; to vdd for supply noise

* filter bypass at enable and while the loop is parked
* gfix must fall about 0.4 V at enable, which through Rfix takes microseconds, so a wide
* transmission gate ties it to vbpv until the ramp crosses the gate's threshold. the ramp is
* charged from vbpv, so it starts only once the bias runs.
* pre also holds the bypass on. a coarse step moves the gate charge of the switched parts, which
* through Rfix settles over 300 ns, so the filter goes in only when the loop is released.
Nrampsrc ramp vbpv vdd vdd pmos_slvt l=168n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1/128 of the vbpv diode, about 2.3 uA
Nrampoff ramp enb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1 fin: clears the ramp while disabled
Cramp ramp vss {0.5p*cap_scale} $ bypass opens 60 to 120 ns after en, with pre low

* fast = en and (ramp low or pre), logic level only
Nprebp preb pre vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Nprebn preb pre vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Nfastp1 fast_x enb vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07
Nfastp2 fast ramp fast_x vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07
Nfastp3 fast preb fast_x vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07
Nfastn1 fast enb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07
Nfastn2 fast ramp fast_y vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07
Nfastn3 fast_y preb vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07
Nfastbp fast_b fast vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1 fin: logic level only
Nfastbn fast_b fast vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-07 pdej=1.54e-07 $ 1 fin: logic level only
Nbypn vbpv fast gfix vss nmos_slvt l=21n nfin=32 asej=4.48e-14 adej=4.48e-14 psej=1.828e-06 pdej=1.828e-06 $ 32 fins: well under the bias's 400 ohm, so vbpv sets the settling
Nbypp vbpv fast_b gfix vdd pmos_slvt l=21n nfin=32 asej=4.48e-14 adej=4.48e-14 psej=1.828e-06 pdej=1.828e-06 $ 32 fins: carries the first part of the fall from vdd

* split source into the virtual supply
Nfix vs gfix vdd vdd pmos_slvt l=168n nfin=404 asej=5.656e-13 adej=5.656e-13 psej=2.192e-05 pdej=2.192e-05 $ 3.2x the bias diode at its density; slvt leaves the diode's feed its vds, long for flicker and matching

* coarse code, parts of the fixed source: codes 0 to 3 give 0.9, 1.0, 1.4 and 1.8 times the current of code 1
* the ring's frequency rises as about the 0.6th power of its current, so the steps grow upward.
* code 0 stays at 0.9, because at 0.8 the ring's swing at band 15 no longer drives the buffer at ss, 125 C
* the switches sit in the drains, so vs sees the step at once, but the parts' gate charge moves
* with their drains, and the code changes only while pre holds the filter's bypass on
Nfixa fixa gfix vdd vdd pmos_slvt l=168n nfin=44 asej=6.16e-14 adej=6.16e-14 psej=2.476e-06 pdej=2.476e-06
Nfixb fixb gfix vdd vdd pmos_slvt l=168n nfin=180 asej=2.52e-13 adej=2.52e-13 psej=9.82e-06 pdej=9.82e-06
Nfixc fixc gfix vdd vdd pmos_slvt l=168n nfin=180 asej=2.52e-13 adej=2.52e-13 psej=9.82e-06 pdej=9.82e-06
Nswa fixa sa_b vs vdd pmos_slvt l=21n nfin=22 asej=3.08e-14 adej=3.08e-14 psej=1.288e-06 pdej=1.288e-06 $ a fin for two of the source, tens of mV at code 3
Nswb fixb sb_b vs vdd pmos_slvt l=21n nfin=90 asej=1.26e-13 adej=1.26e-13 psej=4.96e-06 pdej=4.96e-06 $ a fin for two of the source, tens of mV at code 3
Nswc fixc sc_b vs vdd pmos_slvt l=21n nfin=90 asej=1.26e-13 adej=1.26e-13 psej=4.96e-06 pdej=4.96e-06 $ a fin for two of the source, tens of mV at code 3
Rctl vdd sctl {1.2833k*res_scale} $ degeneration sets the gain over corners, and holds it near vpre as the width grows
Nctl vs gctl sctl vdd pmos_slvt l=21n nfin=216 asej=3.024e-13 adej=3.024e-13 psej=1.176e-05 pdej=1.176e-05 $ slvt, wide: at the window's top, slow and cold, it runs in weak inversion, where the width sets the gain

* the control source has parts too, so that the bands keep their overlap at codes 2 and 3. they
* add 0.9, 1.0, 1.25 and 1.5 times the gain of code 1, less than the fixed source's steps, so that
* the gain stays inside the detector current's calibration range at fast devices
Rctla vdd sctla {11.55k*res_scale}
Rctlb vdd sctlb {4.62k*res_scale}
Rctlc vdd sctlc {4.62k*res_scale}
Nctla ctla gctl sctla vdd pmos_slvt l=21n nfin=24 asej=3.36e-14 adej=3.36e-14 psej=1.396e-06 pdej=1.396e-06
Nctlb ctlb gctl sctlb vdd pmos_slvt l=21n nfin=60 asej=8.4e-14 adej=8.4e-14 psej=3.34e-06 pdej=3.34e-06
Nctlc ctlc gctl sctlc vdd pmos_slvt l=21n nfin=60 asej=8.4e-14 adej=8.4e-14 psej=3.34e-06 pdej=3.34e-06
Nswctla ctla sa_b vs vdd pmos_slvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-07 pdej=3.16e-07
Nswctlb ctlb sb_b vs vdd pmos_slvt l=21n nfin=10 asej=1.4e-14 adej=1.4e-14 psej=6.4e-07 pdej=6.4e-07
Nswctlc ctlc sc_b vs vdd pmos_slvt l=21n nfin=10 asej=1.4e-14 adej=1.4e-14 psej=6.4e-07 pdej=6.4e-07
Nvsoff vs enb vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ 2 fins: empties cvs when disabled
Cvs vs vss {10p*cap_scale} $ pole near 250 MHz with the ring's 60 ohm

* ring
Np1p s1p outp vs vdd pmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
Nn1p s1p outp vss vss nmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
Np1n s1n outn vs vdd pmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
Nn1n s1n outn vss vss nmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
R1p outn s1p {500*res_scale} $ feed-forward; much lower values let the ring jump mode
R1n outp s1n {500*res_scale} $ feed-forward; much lower values let the ring jump mode

Np2p s2p s1n vs vdd pmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
Nn2p s2p s1n vss vss nmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
Np2n s2n s1p vs vdd pmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
Nn2n s2n s1p vss vss nmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
R2p s1p s2p {500*res_scale} $ feed-forward; much lower values let the ring jump mode
R2n s1n s2n {500*res_scale} $ feed-forward; much lower values let the ring jump mode

Np3p s3p s2n vs vdd pmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
Nn3p s3p s2n vss vss nmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
Np3n s3n s2p vs vdd pmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
Nn3n s3n s2p vss vss nmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
R3p s2p s3p {500*res_scale} $ feed-forward; much lower values let the ring jump mode
R3n s2n s3n {500*res_scale} $ feed-forward; much lower values let the ring jump mode

Np4p outp s3n vs vdd pmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
Nn4p outp s3n vss vss nmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
Np4n outn s3p vs vdd pmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
Nn4n outn s3p vss vss nmos_slvt l=42n nfin=440 asej=6.16e-13 adej=6.16e-13 psej=2.386e-05 pdej=2.386e-05 $ 440 fins, 42n slvt: own load sets the top band, long for flicker
R4p s3p outp {500*res_scale} $ feed-forward; much lower values let the ring jump mode
R4n s3n outn {500*res_scale} $ feed-forward; much lower values let the ring jump mode

* band bank, segment k on for band codes up to k
* each segment is a floating switch between a pair of plates, so one device serves both sides
Cb1p14 s1p b1p14 {7.96f*cap_scale}
Cb1n14 s1n b1n14 {7.96f*cap_scale}
Nb114 b1p14 bt14 b1n14 vss nmos_rvt l=21n nfin=7 asej=9.8e-15 adej=9.8e-15 psej=4.78e-07 pdej=4.78e-07 $ 7 fins: about a fin per fF of segment
Rb1p14 b1p14 vss {100k*res_scale} $ dc path for the floating plate
Rb1n14 b1n14 vss {100k*res_scale} $ dc path for the floating plate
Cb3p14 s3p b3p14 {7.96f*cap_scale}
Cb3n14 s3n b3n14 {7.96f*cap_scale}
Nb314 b3p14 bt14 b3n14 vss nmos_rvt l=21n nfin=7 asej=9.8e-15 adej=9.8e-15 psej=4.78e-07 pdej=4.78e-07 $ 7 fins: about a fin per fF of segment
Rb3p14 b3p14 vss {100k*res_scale} $ dc path for the floating plate
Rb3n14 b3n14 vss {100k*res_scale} $ dc path for the floating plate
Cb1p13 s1p b1p13 {8.292f*cap_scale}
Cb1n13 s1n b1n13 {8.292f*cap_scale}
Nb113 b1p13 bt13 b1n13 vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07 $ 8 fins: about a fin per fF of segment
Rb1p13 b1p13 vss {100k*res_scale} $ dc path for the floating plate
Rb1n13 b1n13 vss {100k*res_scale} $ dc path for the floating plate
Cb3p13 s3p b3p13 {8.292f*cap_scale}
Cb3n13 s3n b3n13 {8.292f*cap_scale}
Nb313 b3p13 bt13 b3n13 vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07 $ 8 fins: about a fin per fF of segment
Rb3p13 b3p13 vss {100k*res_scale} $ dc path for the floating plate
Rb3n13 b3n13 vss {100k*res_scale} $ dc path for the floating plate
Cb1p12 s1p b1p12 {8.581f*cap_scale}
Cb1n12 s1n b1n12 {8.581f*cap_scale}
Nb112 b1p12 bt12 b1n12 vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07 $ 8 fins: about a fin per fF of segment
Rb1p12 b1p12 vss {100k*res_scale} $ dc path for the floating plate
Rb1n12 b1n12 vss {100k*res_scale} $ dc path for the floating plate
Cb3p12 s3p b3p12 {8.581f*cap_scale}
Cb3n12 s3n b3n12 {8.581f*cap_scale}
Nb312 b3p12 bt12 b3n12 vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07 $ 8 fins: about a fin per fF of segment
Rb3p12 b3p12 vss {100k*res_scale} $ dc path for the floating plate
Rb3n12 b3n12 vss {100k*res_scale} $ dc path for the floating plate
Cb1p11 s1p b1p11 {8.917f*cap_scale}
Cb1n11 s1n b1n11 {8.917f*cap_scale}
Nb111 b1p11 bt11 b1n11 vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07 $ 8 fins: about a fin per fF of segment
Rb1p11 b1p11 vss {100k*res_scale} $ dc path for the floating plate
Rb1n11 b1n11 vss {100k*res_scale} $ dc path for the floating plate
Cb3p11 s3p b3p11 {8.917f*cap_scale}
Cb3n11 s3n b3n11 {8.917f*cap_scale}
Nb311 b3p11 bt11 b3n11 vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07 $ 8 fins: about a fin per fF of segment
Rb3p11 b3p11 vss {100k*res_scale} $ dc path for the floating plate
Rb3n11 b3n11 vss {100k*res_scale} $ dc path for the floating plate
Cb1p10 s1p b1p10 {9.268f*cap_scale}
Cb1n10 s1n b1n10 {9.268f*cap_scale}
Nb110 b1p10 bt10 b1n10 vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07 $ 8 fins: about a fin per fF of segment
Rb1p10 b1p10 vss {100k*res_scale} $ dc path for the floating plate
Rb1n10 b1n10 vss {100k*res_scale} $ dc path for the floating plate
Cb3p10 s3p b3p10 {9.268f*cap_scale}
Cb3n10 s3n b3n10 {9.268f*cap_scale}
Nb310 b3p10 bt10 b3n10 vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-07 pdej=5.32e-07 $ 8 fins: about a fin per fF of segment
Rb3p10 b3p10 vss {100k*res_scale} $ dc path for the floating plate
Rb3n10 b3n10 vss {100k*res_scale} $ dc path for the floating plate
Cb1p9 s1p b1p9 {9.533f*cap_scale}
Cb1n9 s1n b1n9 {9.533f*cap_scale}
Nb19 b1p9 bt9 b1n9 vss nmos_rvt l=21n nfin=9 asej=1.26e-14 adej=1.26e-14 psej=5.86e-07 pdej=5.86e-07 $ 9 fins: about a fin per fF of segment
Rb1p9 b1p9 vss {100k*res_scale} $ dc path for the floating plate
Rb1n9 b1n9 vss {100k*res_scale} $ dc path for the floating plate
Cb3p9 s3p b3p9 {9.533f*cap_scale}
Cb3n9 s3n b3n9 {9.533f*cap_scale}
Nb39 b3p9 bt9 b3n9 vss nmos_rvt l=21n nfin=9 asej=1.26e-14 adej=1.26e-14 psej=5.86e-07 pdej=5.86e-07 $ 9 fins: about a fin per fF of segment
Rb3p9 b3p9 vss {100k*res_scale} $ dc path for the floating plate
Rb3n9 b3n9 vss {100k*res_scale} $ dc path for the floating plate
Cb1p8 s1p b1p8 {9.964f*cap_scale}
Cb1n8 s1n b1n8 {9.964f*cap_scale}
Nb18 b1p8 bt8 b1n8 vss nmos_rvt l=21n nfin=9 asej=1.26e-14 adej=1.26e-14 psej=5.86e-07 pdej=5.86e-07 $ 9 fins: about a fin per fF of segment
Rb1p8 b1p8 vss {100k*res_scale} $ dc path for the floating plate
Rb1n8 b1n8 vss {100k*res_scale} $ dc path for the floating plate
Cb3p8 s3p b3p8 {9.964f*cap_scale}
Cb3n8 s3n b3n8 {9.964f*cap_scale}
Nb38 b3p8 bt8 b3n8 vss nmos_rvt l=21n nfin=9 asej=1.26e-14 adej=1.26e-14 psej=5.86e-07 pdej=5.86e-07 $ 9 fins: about a fin per fF of segment
Rb3p8 b3p8 vss {100k*res_scale} $ dc path for the floating plate
Rb3n8 b3n8 vss {100k*res_scale} $ dc path for the floating plate
Cb1p7 s1p b1p7 {10.23f*cap_scale}
Cb1n7 s1n b1n7 {10.23f*cap_scale}
Nb17 b1p7 bt7 b1n7 vss nmos_rvt l=21n nfin=9 asej=1.26e-14 adej=1.26e-14 psej=5.86e-07 pdej=5.86e-07 $ 9 fins: about a fin per fF of segment
Rb1p7 b1p7 vss {100k*res_scale} $ dc path for the floating plate
Rb1n7 b1n7 vss {100k*res_scale} $ dc path for the floating plate
Cb3p7 s3p b3p7 {10.23f*cap_scale}
Cb3n7 s3n b3n7 {10.23f*cap_scale}
Nb37 b3p7 bt7 b3n7 vss nmos_rvt l=21n nfin=9 asej=1.26e-14 adej=1.26e-14 psej=5.86e-07 pdej=5.86e-07 $ 9 fins: about a fin per fF of segment
Rb3p7 b3p7 vss {100k*res_scale} $ dc path for the floating plate
Rb3n7 b3n7 vss {100k*res_scale} $ dc path for the floating plate
Cb1p6 s1p b1p6 {10.73f*cap_scale}
Cb1n6 s1n b1n6 {10.73f*cap_scale}
Nb16 b1p6 bt6 b1n6 vss nmos_rvt l=21n nfin=10 asej=1.4e-14 adej=1.4e-14 psej=6.4e-07 pdej=6.4e-07 $ 10 fins: about a fin per fF of segment
Rb1p6 b1p6 vss {100k*res_scale} $ dc path for the floating plate
Rb1n6 b1n6 vss {100k*res_scale} $ dc path for the floating plate
Cb3p6 s3p b3p6 {10.73f*cap_scale}
Cb3n6 s3n b3n6 {10.73f*cap_scale}
Nb36 b3p6 bt6 b3n6 vss nmos_rvt l=21n nfin=10 asej=1.4e-14 adej=1.4e-14 psej=6.4e-07 pdej=6.4e-07 $ 10 fins: about a fin per fF of segment
Rb3p6 b3p6 vss {100k*res_scale} $ dc path for the floating plate
Rb3n6 b3n6 vss {100k*res_scale} $ dc path for the floating plate
Cb1p5 s1p b1p5 {10.95f*cap_scale}
Cb1n5 s1n b1n5 {10.95f*cap_scale}
Nb15 b1p5 bt5 b1n5 vss nmos_rvt l=21n nfin=10 asej=1.4e-14 adej=1.4e-14 psej=6.4e-07 pdej=6.4e-07 $ 10 fins: about a fin per fF of segment
Rb1p5 b1p5 vss {100k*res_scale} $ dc path for the floating plate
Rb1n5 b1n5 vss {100k*res_scale} $ dc path for the floating plate
Cb3p5 s3p b3p5 {10.95f*cap_scale}
Cb3n5 s3n b3n5 {10.95f*cap_scale}
Nb35 b3p5 bt5 b3n5 vss nmos_rvt l=21n nfin=10 asej=1.4e-14 adej=1.4e-14 psej=6.4e-07 pdej=6.4e-07 $ 10 fins: about a fin per fF of segment
Rb3p5 b3p5 vss {100k*res_scale} $ dc path for the floating plate
Rb3n5 b3n5 vss {100k*res_scale} $ dc path for the floating plate
Cb1p4 s1p b1p4 {11.39f*cap_scale}
Cb1n4 s1n b1n4 {11.39f*cap_scale}
Nb14 b1p4 bt4 b1n4 vss nmos_rvt l=21n nfin=10 asej=1.4e-14 adej=1.4e-14 psej=6.4e-07 pdej=6.4e-07 $ 10 fins: about a fin per fF of segment
Rb1p4 b1p4 vss {100k*res_scale} $ dc path for the floating plate
Rb1n4 b1n4 vss {100k*res_scale} $ dc path for the floating plate
Cb3p4 s3p b3p4 {11.39f*cap_scale}
Cb3n4 s3n b3n4 {11.39f*cap_scale}
Nb34 b3p4 bt4 b3n4 vss nmos_rvt l=21n nfin=10 asej=1.4e-14 adej=1.4e-14 psej=6.4e-07 pdej=6.4e-07 $ 10 fins: about a fin per fF of segment
Rb3p4 b3p4 vss {100k*res_scale} $ dc path for the floating plate
Rb3n4 b3n4 vss {100k*res_scale} $ dc path for the floating plate
Cb1p3 s1p b1p3 {11.93f*cap_scale}
Cb1n3 s1n b1n3 {11.93f*cap_scale}
Nb13 b1p3 bt3 b1n3 vss nmos_rvt l=21n nfin=11 asej=1.54e-14 adej=1.54e-14 psej=6.94e-07 pdej=6.94e-07 $ 11 fins: about a fin per fF of segment
Rb1p3 b1p3 vss {100k*res_scale} $ dc path for the floating plate
Rb1n3 b1n3 vss {100k*res_scale} $ dc path for the floating plate
Cb3p3 s3p b3p3 {11.93f*cap_scale}
Cb3n3 s3n b3n3 {11.93f*cap_scale}
Nb33 b3p3 bt3 b3n3 vss nmos_rvt l=21n nfin=11 asej=1.54e-14 adej=1.54e-14 psej=6.94e-07 pdej=6.94e-07 $ 11 fins: about a fin per fF of segment
Rb3p3 b3p3 vss {100k*res_scale} $ dc path for the floating plate
Rb3n3 b3n3 vss {100k*res_scale} $ dc path for the floating plate
Cb1p2 s1p b1p2 {12.22f*cap_scale}
Cb1n2 s1n b1n2 {12.22f*cap_scale}
Nb12 b1p2 bt2 b1n2 vss nmos_rvt l=21n nfin=11 asej=1.54e-14 adej=1.54e-14 psej=6.94e-07 pdej=6.94e-07 $ 11 fins: about a fin per fF of segment
Rb1p2 b1p2 vss {100k*res_scale} $ dc path for the floating plate
Rb1n2 b1n2 vss {100k*res_scale} $ dc path for the floating plate
Cb3p2 s3p b3p2 {12.22f*cap_scale}
Cb3n2 s3n b3n2 {12.22f*cap_scale}
Nb32 b3p2 bt2 b3n2 vss nmos_rvt l=21n nfin=11 asej=1.54e-14 adej=1.54e-14 psej=6.94e-07 pdej=6.94e-07 $ 11 fins: about a fin per fF of segment
Rb3p2 b3p2 vss {100k*res_scale} $ dc path for the floating plate
Rb3n2 b3n2 vss {100k*res_scale} $ dc path for the floating plate
Cb1p1 s1p b1p1 {12.87f*cap_scale}
Cb1n1 s1n b1n1 {12.87f*cap_scale}
Nb11 b1p1 bt1 b1n1 vss nmos_rvt l=21n nfin=12 asej=1.68e-14 adej=1.68e-14 psej=7.48e-07 pdej=7.48e-07 $ 12 fins: about a fin per fF of segment
Rb1p1 b1p1 vss {100k*res_scale} $ dc path for the floating plate
Rb1n1 b1n1 vss {100k*res_scale} $ dc path for the floating plate
Cb3p1 s3p b3p1 {12.87f*cap_scale}
Cb3n1 s3n b3n1 {12.87f*cap_scale}
Nb31 b3p1 bt1 b3n1 vss nmos_rvt l=21n nfin=12 asej=1.68e-14 adej=1.68e-14 psej=7.48e-07 pdej=7.48e-07 $ 12 fins: about a fin per fF of segment
Rb3p1 b3p1 vss {100k*res_scale} $ dc path for the floating plate
Rb3n1 b3n1 vss {100k*res_scale} $ dc path for the floating plate
Cb1p0 s1p b1p0 {13.07f*cap_scale}
Cb1n0 s1n b1n0 {13.07f*cap_scale}
Nb10 b1p0 bt0 b1n0 vss nmos_rvt l=21n nfin=12 asej=1.68e-14 adej=1.68e-14 psej=7.48e-07 pdej=7.48e-07 $ 12 fins: about a fin per fF of segment
Rb1p0 b1p0 vss {100k*res_scale} $ dc path for the floating plate
Rb1n0 b1n0 vss {100k*res_scale} $ dc path for the floating plate
Cb3p0 s3p b3p0 {13.07f*cap_scale}
Cb3n0 s3n b3n0 {13.07f*cap_scale}
Nb30 b3p0 bt0 b3n0 vss nmos_rvt l=21n nfin=12 asej=1.68e-14 adej=1.68e-14 psej=7.48e-07 pdej=7.48e-07 $ 12 fins: about a fin per fF of segment
Rb3p0 b3p0 vss {100k*res_scale} $ dc path for the floating plate
Rb3n0 b3n0 vss {100k*res_scale} $ dc path for the floating plate

* wire loads
Cw_enb enb vss {0.15f*wire_scale}
Cw_gfix gfix vss {0.15f*wire_scale}
Cw_gpass gpass vss {0.15f*wire_scale}
Cw_ramp ramp vss {0.15f*wire_scale}
Cw_fast_x fast_x vss {0.15f*wire_scale}
Cw_fast fast vss {0.15f*wire_scale}
Cw_fast_b fast_b vss {0.15f*wire_scale}
Cw_fast_y fast_y vss {0.15f*wire_scale}
Cw_preb preb vss {0.15f*wire_scale}
Cw_gctl gctl vss {0.15f*wire_scale}
Cw_vs vs vss {0.15f*wire_scale}
Cw_dec_x dec_x vss {0.15f*wire_scale}
Cw_dec_y dec_y vss {0.15f*wire_scale}
Cw_sa_b sa_b vss {0.15f*wire_scale}
Cw_sb_b sb_b vss {0.15f*wire_scale}
Cw_sc_b sc_b vss {0.15f*wire_scale}
Cw_fixa fixa vss {0.15f*wire_scale}
Cw_fixb fixb vss {0.15f*wire_scale}
Cw_fixc fixc vss {0.15f*wire_scale}
Cw_sctl sctl vss {0.15f*wire_scale}
Cw_sctla sctla vss {0.15f*wire_scale}
Cw_sctlb sctlb vss {0.15f*wire_scale}
Cw_sctlc sctlc vss {0.15f*wire_scale}
Cw_ctla ctla vss {0.15f*wire_scale}
Cw_ctlb ctlb vss {0.15f*wire_scale}
Cw_ctlc ctlc vss {0.15f*wire_scale}
Cw_s1p s1p vss {0.15f*wire_scale}
Cw_s1n s1n vss {0.15f*wire_scale}
Cw_s2p s2p vss {0.15f*wire_scale}
Cw_s2n s2n vss {0.15f*wire_scale}
Cw_s3p s3p vss {0.15f*wire_scale}
Cw_s3n s3n vss {0.15f*wire_scale}
Cw_b1p14 b1p14 vss {0.15f*wire_scale}
Cw_b1n14 b1n14 vss {0.15f*wire_scale}
Cw_b3p14 b3p14 vss {0.15f*wire_scale}
Cw_b3n14 b3n14 vss {0.15f*wire_scale}
Cw_b1p13 b1p13 vss {0.15f*wire_scale}
Cw_b1n13 b1n13 vss {0.15f*wire_scale}
Cw_b3p13 b3p13 vss {0.15f*wire_scale}
Cw_b3n13 b3n13 vss {0.15f*wire_scale}
Cw_b1p12 b1p12 vss {0.15f*wire_scale}
Cw_b1n12 b1n12 vss {0.15f*wire_scale}
Cw_b3p12 b3p12 vss {0.15f*wire_scale}
Cw_b3n12 b3n12 vss {0.15f*wire_scale}
Cw_b1p11 b1p11 vss {0.15f*wire_scale}
Cw_b1n11 b1n11 vss {0.15f*wire_scale}
Cw_b3p11 b3p11 vss {0.15f*wire_scale}
Cw_b3n11 b3n11 vss {0.15f*wire_scale}
Cw_b1p10 b1p10 vss {0.15f*wire_scale}
Cw_b1n10 b1n10 vss {0.15f*wire_scale}
Cw_b3p10 b3p10 vss {0.15f*wire_scale}
Cw_b3n10 b3n10 vss {0.15f*wire_scale}
Cw_b1p9 b1p9 vss {0.15f*wire_scale}
Cw_b1n9 b1n9 vss {0.15f*wire_scale}
Cw_b3p9 b3p9 vss {0.15f*wire_scale}
Cw_b3n9 b3n9 vss {0.15f*wire_scale}
Cw_b1p8 b1p8 vss {0.15f*wire_scale}
Cw_b1n8 b1n8 vss {0.15f*wire_scale}
Cw_b3p8 b3p8 vss {0.15f*wire_scale}
Cw_b3n8 b3n8 vss {0.15f*wire_scale}
Cw_b1p7 b1p7 vss {0.15f*wire_scale}
Cw_b1n7 b1n7 vss {0.15f*wire_scale}
Cw_b3p7 b3p7 vss {0.15f*wire_scale}
Cw_b3n7 b3n7 vss {0.15f*wire_scale}
Cw_b1p6 b1p6 vss {0.15f*wire_scale}
Cw_b1n6 b1n6 vss {0.15f*wire_scale}
Cw_b3p6 b3p6 vss {0.15f*wire_scale}
Cw_b3n6 b3n6 vss {0.15f*wire_scale}
Cw_b1p5 b1p5 vss {0.15f*wire_scale}
Cw_b1n5 b1n5 vss {0.15f*wire_scale}
Cw_b3p5 b3p5 vss {0.15f*wire_scale}
Cw_b3n5 b3n5 vss {0.15f*wire_scale}
Cw_b1p4 b1p4 vss {0.15f*wire_scale}
Cw_b1n4 b1n4 vss {0.15f*wire_scale}
Cw_b3p4 b3p4 vss {0.15f*wire_scale}
Cw_b3n4 b3n4 vss {0.15f*wire_scale}
Cw_b1p3 b1p3 vss {0.15f*wire_scale}
Cw_b1n3 b1n3 vss {0.15f*wire_scale}
Cw_b3p3 b3p3 vss {0.15f*wire_scale}
Cw_b3n3 b3n3 vss {0.15f*wire_scale}
Cw_b1p2 b1p2 vss {0.15f*wire_scale}
Cw_b1n2 b1n2 vss {0.15f*wire_scale}
Cw_b3p2 b3p2 vss {0.15f*wire_scale}
Cw_b3n2 b3n2 vss {0.15f*wire_scale}
Cw_b1p1 b1p1 vss {0.15f*wire_scale}
Cw_b1n1 b1n1 vss {0.15f*wire_scale}
Cw_b3p1 b3p1 vss {0.15f*wire_scale}
Cw_b3n1 b3n1 vss {0.15f*wire_scale}
Cw_b1p0 b1p0 vss {0.15f*wire_scale}
Cw_b1n0 b1n0 vss {0.15f*wire_scale}
Cw_b3p0 b3p0 vss {0.15f*wire_scale}
Cw_b3n0 b3n0 vss {0.15f*wire_scale}

* start-up
Ckick s1p vss {0.5f*cap_scale} $ breaks the symmetry of the simulated ring so that it starts within 2 ns of power-up
.ends
