.subckt fcnt vdd vss en ck ckb q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qp rb1 rb0
* clear pulse as en rises, then the clock gates open
Nde0p e1 en vdd vdd pmos_rvt l=84n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 84 nm: slow stage sets the clear pulse width
Nde0n e1 en vss vss nmos_rvt l=84n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 84 nm: slow stage sets the clear pulse width
Nde1p e2 e1 vdd vdd pmos_rvt l=84n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 84 nm: slow stage sets the clear pulse width
Nde1n e2 e1 vss vss nmos_rvt l=84n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 84 nm: slow stage sets the clear pulse width
Nde2p enb_late e2 vdd vdd pmos_rvt l=84n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 84 nm: slow stage sets the clear pulse width
Nde2n enb_late e2 vss vss nmos_rvt l=84n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 84 nm: slow stage sets the clear pulse width
Nrsp1 clrn en vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nrsp2 clrn enb_late vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nrsn1 clrn en rs_a vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: fast falling edge on the clear line
Nrsn2 rs_a enb_late vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: fast falling edge on the clear line
Nclp clr clrn vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: drives two gates
Ncln clr clrn vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: drives two gates
Nelp en_late enb_late vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Neln en_late enb_late vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ngkp1 gkb ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: keeps the load on ck small
Ngkp2 gkb en_late vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ngkn1 gkb ck gk_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: keeps the load on ck small
Ngkn2 gk_a en_late vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ngcp gck gkb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: drives one stage
Ngcn gck gkb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: drives one stage
Ngbp1 gkbb ckb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: the same load on ckb as on ck
Ngbp2 gkbb en_late vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ngbn1 gkbb ckb gkb_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: the same load on ckb as on ck
Ngbn2 gkb_a en_late vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ngbcp gckb gkbb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: drives one stage
Ngbcn gckb gkbb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: drives one stage

* ck/2 prescaler
Nsp1 s_x ck2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nsn2 s_x gck s_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nsn1 s_a ck2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nsn3 s_y gck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loses to the clear device
Nsp3 s_b gck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nsp2 s_y s_x s_b vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nspr s_y clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: overrides the predischarge while clearing
Nsp5 s_c gck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nsp4 ck2 s_y s_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nsn4 ck2 s_y vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
* bit 0 clocks on the inverse of ck2, so q counts the rising edges of ck2
Nsip ck2b ck2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nsin ck2b ck2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nqpp qp ck2b vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: a wire and one logic input
Nqpn qp ck2b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: a wire and one logic input

* bit 0, cleared on its output, because its clock is high while clearing
Nc0p1 c0_x q0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc0n2 c0_x ck2b c0_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc0n1 c0_a q0 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc0n3 c0_y ck2b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc0p3 c0_b ck2b vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc0p2 c0_y c0_x c0_b vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc0p5 c0_c ck2b vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc0p4 q0 c0_y c0_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc0n4 q0 c0_y vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc0nr q0 clr vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: overrides the pull-up while clearing

* bit 1
* A held high bit of bits 1 to 4 rests on c_x and c_y while its clock, the bit below, floats
* at about 0.12 V after its last edge. The 42 nm devices leak less, because with 21 nm ones a
* count of 10 lost q3 9 ns after en fell at ss and 125 C.
Nc1p1 c1_x q1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc1n2 c1_x q0 c1_a vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: low leakage while the count is held
Nc1n1 c1_a q1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc1n3 c1_y q0 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loses to the clear device
Nc1p3 c1_b q0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc1p2 c1_y c1_x c1_b vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: low leakage while the count is held
Nc1pr c1_y clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: overrides the predischarge while clearing
Nc1p5 c1_c q0 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: low leakage while the count is held
Nc1p4 q1 c1_y c1_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc1n4 q1 c1_y vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum

* bit 2
Nc2p1 c2_x q2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc2n2 c2_x q1 c2_a vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: low leakage while the count is held
Nc2n1 c2_a q2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc2n3 c2_y q1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loses to the clear device
Nc2p3 c2_b q1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc2p2 c2_y c2_x c2_b vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: low leakage while the count is held
Nc2pr c2_y clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: overrides the predischarge while clearing
Nc2p5 c2_c q1 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: low leakage while the count is held
Nc2p4 q2 c2_y c2_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc2n4 q2 c2_y vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum

* bit 3
Nc3p1 c3_x q3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc3n2 c3_x q2 c3_a vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: low leakage while the count is held
Nc3n1 c3_a q3 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc3n3 c3_y q2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loses to the clear device
Nc3p3 c3_b q2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc3p2 c3_y c3_x c3_b vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: low leakage while the count is held
Nc3pr c3_y clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: overrides the predischarge while clearing
Nc3p5 c3_c q2 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: low leakage while the count is held
Nc3p4 q3 c3_y c3_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc3n4 q3 c3_y vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum

* bit 4
Nc4p1 c4_x q4 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc4n2 c4_x q3 c4_a vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: low leakage while the count is held
Nc4n1 c4_a q4 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc4n3 c4_y q3 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loses to the clear device
Nc4p3 c4_b q3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc4p2 c4_y c4_x c4_b vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: low leakage while the count is held
Nc4pr c4_y clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: overrides the predischarge while clearing
Nc4p5 c4_c q3 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: low leakage while the count is held
Nc4p4 q4 c4_y c4_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nc4n4 q4 c4_y vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum

* bit 5
Nc5p1 c5_x q5 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc5n2 c5_x q4 c5_a vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc5n1 c5_a q5 vss vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc5n3 c5_y q4 vss vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: loses to the clear device, low leakage
Nc5p3 c5_b q4 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc5p2 c5_y c5_x c5_b vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc5pr c5_y clrn vdd vdd pmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins, 42 nm: overrides the predischarge while clearing
Nc5p5 c5_c q4 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc5p4 q5 c5_y c5_c vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc5n4 q5 c5_y vss vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window

* bit 6
Nc6p1 c6_x q6 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc6n2 c6_x q5 c6_a vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc6n1 c6_a q6 vss vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc6n3 c6_y q5 vss vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: loses to the clear device, low leakage
Nc6p3 c6_b q5 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc6p2 c6_y c6_x c6_b vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc6pr c6_y clrn vdd vdd pmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins, 42 nm: overrides the predischarge while clearing
Nc6p5 c6_c q5 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc6p4 q6 c6_y c6_c vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc6n4 q6 c6_y vss vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window

* bit 7
Nc7p1 c7_x q7 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc7n2 c7_x q6 c7_a vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc7n1 c7_a q7 vss vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc7n3 c7_y q6 vss vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: loses to the clear device, low leakage
Nc7p3 c7_b q6 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc7p2 c7_y c7_x c7_b vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc7pr c7_y clrn vdd vdd pmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins, 42 nm: overrides the predischarge while clearing
Nc7p5 c7_c q6 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc7p4 q7 c7_y c7_c vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc7n4 q7 c7_y vss vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window

* bit 8
Nc8p1 c8_x q8 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc8n2 c8_x q7 c8_a vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc8n1 c8_a q8 vss vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc8n3 c8_y q7 vss vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: loses to the clear device, low leakage
Nc8p3 c8_b q7 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc8p2 c8_y c8_x c8_b vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc8pr c8_y clrn vdd vdd pmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins, 42 nm: overrides the predischarge while clearing
Nc8p5 c8_c q7 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc8p4 q8 c8_y c8_c vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc8n4 q8 c8_y vss vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window

* bit 9
Nc9p1 c9_x q9 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc9n2 c9_x q8 c9_a vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc9n1 c9_a q9 vss vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc9n3 c9_y q8 vss vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: loses to the clear device, low leakage
Nc9p3 c9_b q8 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc9p2 c9_y c9_x c9_b vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc9pr c9_y clrn vdd vdd pmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins, 42 nm: overrides the predischarge while clearing
Nc9p5 c9_c q8 vdd vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc9p4 q9 c9_y c9_c vdd pmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window
Nc9n4 q9 c9_y vss vss nmos_rvt l=42n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 42 nm: holds the bit through a 128 ns window

* ckb/2 prescaler
Ntp1 t_x ckb2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ntn2 t_x gckb t_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ntn1 t_a ckb2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ntn3 t_y gckb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loses to the clear device
Ntp3 t_b gckb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ntp2 t_y t_x t_b vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ntpr t_y clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: overrides the predischarge while clearing
Ntp5 t_c gckb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ntp4 ckb2 t_y t_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ntn4 ckb2 t_y vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
* the bit clocks on the inverse of ckb2
Ntip ckb2b ckb2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ntin ckb2b ckb2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nr0p rb0 ckb2b vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: a wire and one logic input
Nr0n rb0 ckb2b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: a wire and one logic input

* ckb count, bit 1, cleared as bit 0
Nr1p1 r1_x rb1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nr1n2 r1_x ckb2b r1_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nr1n1 r1_a rb1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nr1n3 r1_y ckb2b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nr1p3 r1_b ckb2b vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nr1p2 r1_y r1_x r1_b vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nr1p5 r1_c ckb2b vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nr1p4 rb1 r1_y r1_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nr1n4 rb1 r1_y vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nr1nr rb1 clr vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: overrides the pull-up while clearing

* wire loads
Cw_e1 e1 vss {0.15f*wire_scale}
Cw_e2 e2 vss {0.15f*wire_scale}
Cw_enb_late enb_late vss {0.15f*wire_scale}
Cw_clrn clrn vss {0.15f*wire_scale}
Cw_rs_a rs_a vss {0.15f*wire_scale}
Cw_clr clr vss {0.15f*wire_scale}
Cw_en_late en_late vss {0.15f*wire_scale}
Cw_gkb gkb vss {0.15f*wire_scale}
Cw_gk_a gk_a vss {0.15f*wire_scale}
Cw_gck gck vss {0.15f*wire_scale}
Cw_gkbb gkbb vss {0.15f*wire_scale}
Cw_gkb_a gkb_a vss {0.15f*wire_scale}
Cw_gckb gckb vss {0.15f*wire_scale}
Cw_s_x s_x vss {0.15f*wire_scale}
Cw_ck2 ck2 vss {0.15f*wire_scale}
Cw_s_a s_a vss {0.15f*wire_scale}
Cw_s_y s_y vss {0.15f*wire_scale}
Cw_s_b s_b vss {0.15f*wire_scale}
Cw_s_c s_c vss {0.15f*wire_scale}
Cw_ck2b ck2b vss {0.15f*wire_scale}
Cw_c0_x c0_x vss {0.15f*wire_scale}
Cw_c0_a c0_a vss {0.15f*wire_scale}
Cw_c0_y c0_y vss {0.15f*wire_scale}
Cw_c0_b c0_b vss {0.15f*wire_scale}
Cw_c0_c c0_c vss {0.15f*wire_scale}
Cw_c1_x c1_x vss {0.15f*wire_scale}
Cw_c1_a c1_a vss {0.15f*wire_scale}
Cw_c1_y c1_y vss {0.15f*wire_scale}
Cw_c1_b c1_b vss {0.15f*wire_scale}
Cw_c1_c c1_c vss {0.15f*wire_scale}
Cw_c2_x c2_x vss {0.15f*wire_scale}
Cw_c2_a c2_a vss {0.15f*wire_scale}
Cw_c2_y c2_y vss {0.15f*wire_scale}
Cw_c2_b c2_b vss {0.15f*wire_scale}
Cw_c2_c c2_c vss {0.15f*wire_scale}
Cw_c3_x c3_x vss {0.15f*wire_scale}
Cw_c3_a c3_a vss {0.15f*wire_scale}
Cw_c3_y c3_y vss {0.15f*wire_scale}
Cw_c3_b c3_b vss {0.15f*wire_scale}
Cw_c3_c c3_c vss {0.15f*wire_scale}
Cw_c4_x c4_x vss {0.15f*wire_scale}
Cw_c4_a c4_a vss {0.15f*wire_scale}
Cw_c4_y c4_y vss {0.15f*wire_scale}
Cw_c4_b c4_b vss {0.15f*wire_scale}
Cw_c4_c c4_c vss {0.15f*wire_scale}
Cw_c5_x c5_x vss {0.15f*wire_scale}
Cw_c5_a c5_a vss {0.15f*wire_scale}
Cw_c5_y c5_y vss {0.15f*wire_scale}
Cw_c5_b c5_b vss {0.15f*wire_scale}
Cw_c5_c c5_c vss {0.15f*wire_scale}
Cw_c6_x c6_x vss {0.15f*wire_scale}
Cw_c6_a c6_a vss {0.15f*wire_scale}
Cw_c6_y c6_y vss {0.15f*wire_scale}
Cw_c6_b c6_b vss {0.15f*wire_scale}
Cw_c6_c c6_c vss {0.15f*wire_scale}
Cw_c7_x c7_x vss {0.15f*wire_scale}
Cw_c7_a c7_a vss {0.15f*wire_scale}
Cw_c7_y c7_y vss {0.15f*wire_scale}
Cw_c7_b c7_b vss {0.15f*wire_scale}
Cw_c7_c c7_c vss {0.15f*wire_scale}
Cw_c8_x c8_x vss {0.15f*wire_scale}
Cw_c8_a c8_a vss {0.15f*wire_scale}
Cw_c8_y c8_y vss {0.15f*wire_scale}
Cw_c8_b c8_b vss {0.15f*wire_scale}
Cw_c8_c c8_c vss {0.15f*wire_scale}
Cw_c9_x c9_x vss {0.15f*wire_scale}
Cw_c9_a c9_a vss {0.15f*wire_scale}
Cw_c9_y c9_y vss {0.15f*wire_scale}
Cw_c9_b c9_b vss {0.15f*wire_scale}
Cw_c9_c c9_c vss {0.15f*wire_scale}
Cw_t_x t_x vss {0.15f*wire_scale}
Cw_ckb2 ckb2 vss {0.15f*wire_scale}
Cw_t_a t_a vss {0.15f*wire_scale}
Cw_t_y t_y vss {0.15f*wire_scale}
Cw_t_b t_b vss {0.15f*wire_scale}
Cw_t_c t_c vss {0.15f*wire_scale}
Cw_ckb2b ckb2b vss {0.15f*wire_scale}
Cw_r1_x r1_x vss {0.15f*wire_scale}
Cw_r1_a r1_a vss {0.15f*wire_scale}
Cw_r1_y r1_y vss {0.15f*wire_scale}
Cw_r1_b r1_b vss {0.15f*wire_scale}
Cw_r1_c r1_c vss {0.15f*wire_scale}
.ends fcnt
