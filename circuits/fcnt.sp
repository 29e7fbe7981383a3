.subckt fcnt vdd vss en ck ckb q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qp rb1 rb0
* clear pulse as en rises, then the clock gates open
Nde0p e1 en vdd vdd pmos_rvt l=84n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 84 nm: slow stage sets the clear pulse width
Nde0n e1 en vss vss nmos_rvt l=84n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 84 nm: slow stage sets the clear pulse width
Nde1p e2 e1 vdd vdd pmos_rvt l=84n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 84 nm: slow stage sets the clear pulse width
Nde1n e2 e1 vss vss nmos_rvt l=84n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 84 nm: slow stage sets the clear pulse width
Nde2p enb_late e2 vdd vdd pmos_rvt l=84n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 84 nm: slow stage sets the clear pulse width
Nde2n enb_late e2 vss vss nmos_rvt l=84n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin, 84 nm: slow stage sets the clear pulse width
Nrsp1 clrn en vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: clrn drives the slave clears of thirteen stages
Nrsp2 clrn enb_late vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: clrn rises, ending the clear, before the gates open
Nrsn1 clrn en rs_a vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: fast falling edge on the clear line
Nrsn2 rs_a enb_late vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: fast falling edge on the clear line
Nclp clr clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives the master clears of nine bits
Ncln clr clrn vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives the master clears of nine bits
* en_late is enb_late through three inverters, so the gates open two stages after clrn rises and
* a prescaler's slave clear is off before the first gated pulse, which it counts as it starts;
* every device 1 fin, the smallest
Nelp el1 enb_late vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Neln el1 enb_late vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nel2p el2 el1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nel2n el2 el1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nel3p en_late el2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nel3n en_late el2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ngkp1 gkb ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: keeps the load on ck small
Ngkp2 gkb en_late vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ngkn1 gkb ck gk_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: keeps the load on ck small
Ngkn2 gk_a en_late vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ngcp gck gkb vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives the prescaler and gkb2
Ngcn gck gkb vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives the prescaler and gkb2
Ngc2p gkb2 gck vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives the prescaler, so the NAND drives one inverter alone
Ngc2n gkb2 gck vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives the prescaler, so the NAND drives one inverter alone
Ngbp1 gkbb ckb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: the same load on ckb as on ck
Ngbp2 gkbb en_late vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ngbn1 gkbb ckb gkb_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: the same load on ckb as on ck
Ngbn2 gkb_a en_late vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Ngbcp gckb gkbb vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: as on the ck side
Ngbcn gckb gkbb vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: as on the ck side
Ngb2p gkbb2 gckb vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: as on the ck side
Ngb2n gkbb2 gckb vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: as on the ck side

* Every stage below is a static C2MOS master-slave toggle flop that toggles on the falling edge
* of its clock c, with cb its inverse. Each storage node is driven in both phases of c, by the
* input clocked inverter in one and by the hold clocked inverter in the other, so a bit holds its
* state for as long as its clock rests, with no charge on a floating node, and skew between c and
* cb only overlaps pull-ups or pull-downs, which cannot race through (the note on counter
* retention). Every device is 1 fin at 21 nm, the smallest, unless its line says otherwise.

* ck/2 prescaler, clocked by gkb2 with gck as its inverse, so that it toggles on every rising
* edge of the gated ck: a pulse counts as it starts, with no write of the master before it, so
* a first pulse that the opening gate cuts short still counts. Cleared on its slave, because gkb2
* is high while clearing. Its input inverters have 2 fins, so that the slave flips and the master
* follows within the 75 ps halves of a 6.6 GHz clock at ss.
Nsp1a s_1p ck2 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsp1b s_m gck s_1p vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsn1b s_m gkb2 s_1n vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsn1a s_1n ck2 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nspm s_mb s_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nsnm s_mb s_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nsp2a s_2p s_mb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nsp2b s_m gkb2 s_2p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nsn2b s_m gck s_2n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nsn2a s_2n s_mb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nsp3a s_3p s_m vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsp3b s_qb gkb2 s_3p vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsn3b s_qb gck s_3n vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nsn3a s_3n s_m vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nspq ck2 s_qb vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives its own master and hold, bit 0's cb and the ck2b inverter
Nsnq ck2 s_qb vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives its own master and hold, bit 0's cb and the ck2b inverter
Nsp4a s_4p ck2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nsp4b s_qb gck s_4p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nsn4b s_qb gkb2 s_4n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nsn4a s_4n ck2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nspr s_qb clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: a pmos beats the two nmos in series of the hold inverter's pull-down while clearing
* bit 0 clocks on ck2b, the inverse of ck2, so q counts the rising edges of ck2
Nsip ck2b ck2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nsin ck2b ck2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nqpp qp ck2b vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: a wire and one logic input
Nqpn qp ck2b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: a wire and one logic input

* bit 0, cleared on its slave as the prescaler, because its clock ck2b is high while clearing
Nc0p1a c0_1p q0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0p1b c0_m ck2 c0_1p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0n1b c0_m ck2b c0_1n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0n1a c0_1n q0 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0pm c0_mb c0_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0nm c0_mb c0_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0p2a c0_2p c0_mb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0p2b c0_m ck2b c0_2p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0n2b c0_m ck2 c0_2n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0n2a c0_2n c0_mb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0p3a c0_3p c0_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0p3b c0_qb ck2b c0_3p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0n3b c0_qb ck2 c0_3n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0n3a c0_3n c0_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0pq q0 c0_qb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0nq q0 c0_qb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0p4a c0_4p q0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0p4b c0_qb ck2 c0_4p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0n4b c0_qb ck2b c0_4n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0n4a c0_4n q0 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc0pr c0_qb clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: as in the ck/2 prescaler

* bits 1 to 9: bit k clocks on q of bit k-1, with that bit's qb as the inverse; cleared on both
* master and slave, because a bit's clock may be high or low as the clear starts. The master's
* clear device has 1 fin against a pull-up of two devices in series, and the slave's 2 fins, a
* pmos against a pull-down of two nmos in series
* bit 1
Nc1p1a c1_1p q1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1p1b c1_m c0_qb c1_1p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1n1b c1_m q0 c1_1n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1n1a c1_1n q1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1pm c1_mb c1_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1nm c1_mb c1_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1p2a c1_2p c1_mb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1p2b c1_m q0 c1_2p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1n2b c1_m c0_qb c1_2n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1n2a c1_2n c1_mb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1p3a c1_3p c1_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1p3b c1_qb q0 c1_3p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1n3b c1_qb c0_qb c1_3n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1n3a c1_3n c1_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1pq q1 c1_qb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1nq q1 c1_qb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1p4a c1_4p q1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1p4b c1_qb c0_qb c1_4p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1n4b c1_qb q0 c1_4n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1n4a c1_4n q1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1nr c1_m clr vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc1pr c1_qb clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
* bit 2
Nc2p1a c2_1p q2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2p1b c2_m c1_qb c2_1p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2n1b c2_m q1 c2_1n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2n1a c2_1n q2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2pm c2_mb c2_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2nm c2_mb c2_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2p2a c2_2p c2_mb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2p2b c2_m q1 c2_2p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2n2b c2_m c1_qb c2_2n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2n2a c2_2n c2_mb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2p3a c2_3p c2_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2p3b c2_qb q1 c2_3p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2n3b c2_qb c1_qb c2_3n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2n3a c2_3n c2_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2pq q2 c2_qb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2nq q2 c2_qb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2p4a c2_4p q2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2p4b c2_qb c1_qb c2_4p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2n4b c2_qb q1 c2_4n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2n4a c2_4n q2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2nr c2_m clr vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc2pr c2_qb clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
* bit 3
Nc3p1a c3_1p q3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3p1b c3_m c2_qb c3_1p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3n1b c3_m q2 c3_1n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3n1a c3_1n q3 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3pm c3_mb c3_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3nm c3_mb c3_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3p2a c3_2p c3_mb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3p2b c3_m q2 c3_2p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3n2b c3_m c2_qb c3_2n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3n2a c3_2n c3_mb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3p3a c3_3p c3_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3p3b c3_qb q2 c3_3p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3n3b c3_qb c2_qb c3_3n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3n3a c3_3n c3_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3pq q3 c3_qb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3nq q3 c3_qb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3p4a c3_4p q3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3p4b c3_qb c2_qb c3_4p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3n4b c3_qb q2 c3_4n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3n4a c3_4n q3 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3nr c3_m clr vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc3pr c3_qb clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
* bit 4
Nc4p1a c4_1p q4 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4p1b c4_m c3_qb c4_1p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4n1b c4_m q3 c4_1n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4n1a c4_1n q4 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4pm c4_mb c4_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4nm c4_mb c4_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4p2a c4_2p c4_mb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4p2b c4_m q3 c4_2p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4n2b c4_m c3_qb c4_2n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4n2a c4_2n c4_mb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4p3a c4_3p c4_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4p3b c4_qb q3 c4_3p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4n3b c4_qb c3_qb c4_3n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4n3a c4_3n c4_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4pq q4 c4_qb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4nq q4 c4_qb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4p4a c4_4p q4 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4p4b c4_qb c3_qb c4_4p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4n4b c4_qb q3 c4_4n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4n4a c4_4n q4 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4nr c4_m clr vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc4pr c4_qb clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
* bit 5
Nc5p1a c5_1p q5 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5p1b c5_m c4_qb c5_1p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5n1b c5_m q4 c5_1n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5n1a c5_1n q5 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5pm c5_mb c5_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5nm c5_mb c5_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5p2a c5_2p c5_mb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5p2b c5_m q4 c5_2p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5n2b c5_m c4_qb c5_2n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5n2a c5_2n c5_mb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5p3a c5_3p c5_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5p3b c5_qb q4 c5_3p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5n3b c5_qb c4_qb c5_3n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5n3a c5_3n c5_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5pq q5 c5_qb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5nq q5 c5_qb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5p4a c5_4p q5 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5p4b c5_qb c4_qb c5_4p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5n4b c5_qb q4 c5_4n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5n4a c5_4n q5 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5nr c5_m clr vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc5pr c5_qb clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
* bit 6
Nc6p1a c6_1p q6 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6p1b c6_m c5_qb c6_1p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6n1b c6_m q5 c6_1n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6n1a c6_1n q6 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6pm c6_mb c6_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6nm c6_mb c6_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6p2a c6_2p c6_mb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6p2b c6_m q5 c6_2p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6n2b c6_m c5_qb c6_2n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6n2a c6_2n c6_mb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6p3a c6_3p c6_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6p3b c6_qb q5 c6_3p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6n3b c6_qb c5_qb c6_3n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6n3a c6_3n c6_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6pq q6 c6_qb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6nq q6 c6_qb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6p4a c6_4p q6 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6p4b c6_qb c5_qb c6_4p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6n4b c6_qb q5 c6_4n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6n4a c6_4n q6 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6nr c6_m clr vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc6pr c6_qb clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
* bit 7
Nc7p1a c7_1p q7 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7p1b c7_m c6_qb c7_1p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7n1b c7_m q6 c7_1n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7n1a c7_1n q7 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7pm c7_mb c7_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7nm c7_mb c7_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7p2a c7_2p c7_mb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7p2b c7_m q6 c7_2p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7n2b c7_m c6_qb c7_2n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7n2a c7_2n c7_mb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7p3a c7_3p c7_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7p3b c7_qb q6 c7_3p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7n3b c7_qb c6_qb c7_3n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7n3a c7_3n c7_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7pq q7 c7_qb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7nq q7 c7_qb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7p4a c7_4p q7 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7p4b c7_qb c6_qb c7_4p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7n4b c7_qb q6 c7_4n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7n4a c7_4n q7 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7nr c7_m clr vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc7pr c7_qb clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
* bit 8
Nc8p1a c8_1p q8 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8p1b c8_m c7_qb c8_1p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8n1b c8_m q7 c8_1n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8n1a c8_1n q8 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8pm c8_mb c8_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8nm c8_mb c8_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8p2a c8_2p c8_mb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8p2b c8_m q7 c8_2p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8n2b c8_m c7_qb c8_2n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8n2a c8_2n c8_mb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8p3a c8_3p c8_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8p3b c8_qb q7 c8_3p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8n3b c8_qb c7_qb c8_3n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8n3a c8_3n c8_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8pq q8 c8_qb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8nq q8 c8_qb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8p4a c8_4p q8 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8p4b c8_qb c7_qb c8_4p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8n4b c8_qb q7 c8_4n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8n4a c8_4n q8 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8nr c8_m clr vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc8pr c8_qb clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
* bit 9
Nc9p1a c9_1p q9 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9p1b c9_m c8_qb c9_1p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9n1b c9_m q8 c9_1n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9n1a c9_1n q9 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9pm c9_mb c9_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9nm c9_mb c9_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9p2a c9_2p c9_mb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9p2b c9_m q8 c9_2p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9n2b c9_m c8_qb c9_2n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9n2a c9_2n c9_mb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9p3a c9_3p c9_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9p3b c9_qb q8 c9_3p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9n3b c9_qb c8_qb c9_3n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9n3a c9_3n c9_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9pq q9 c9_qb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9nq q9 c9_qb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9p4a c9_4p q9 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9p4b c9_qb c8_qb c9_4p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9n4b c9_qb q8 c9_4n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9n4a c9_4n q9 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9nr c9_m clr vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nc9pr c9_qb clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7

* ckb/2 prescaler, as the ck/2 prescaler
Ntp1a t_1p ckb2 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Ntp1b t_m gckb t_1p vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Ntn1b t_m gkbb2 t_1n vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Ntn1a t_1n ckb2 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Ntpm t_mb t_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ntnm t_mb t_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ntp2a t_2p t_mb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ntp2b t_m gkbb2 t_2p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ntn2b t_m gckb t_2n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ntn2a t_2n t_mb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ntp3a t_3p t_m vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Ntp3b t_qb gkbb2 t_3p vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Ntn3b t_qb gckb t_3n vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Ntn3a t_3n t_m vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Ntpq ckb2 t_qb vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: as in the ck/2 prescaler
Ntnq ckb2 t_qb vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: as in the ck/2 prescaler
Ntp4a t_4p ckb2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ntp4b t_qb gckb t_4p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ntn4b t_qb gkbb2 t_4n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ntn4a t_4n ckb2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ntpr t_qb clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: as in the ck/2 prescaler
* the ckb count's bit 1 clocks on ckb2b, the inverse of ckb2
Ntip ckb2b ckb2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ntin ckb2b ckb2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr0p rb0 ckb2b vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: a wire and one logic input
Nr0n rb0 ckb2b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: a wire and one logic input

* ckb count, bit 1, cleared on its slave as bit 0
Nr1p1a r1_1p rb1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1p1b r1_m ckb2 r1_1p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1n1b r1_m ckb2b r1_1n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1n1a r1_1n rb1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1pm r1_mb r1_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1nm r1_mb r1_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1p2a r1_2p r1_mb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1p2b r1_m ckb2b r1_2p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1n2b r1_m ckb2 r1_2n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1n2a r1_2n r1_mb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1p3a r1_3p r1_m vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1p3b r1_qb ckb2b r1_3p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1n3b r1_qb ckb2 r1_3n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1n3a r1_3n r1_m vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1pq rb1 r1_qb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1nq rb1 r1_qb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1p4a r1_4p rb1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1p4b r1_qb ckb2 r1_4p vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1n4b r1_qb ckb2b r1_4n vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1n4a r1_4n rb1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nr1pr r1_qb clrn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: as in bit 0

* wire loads
Cw_e1 e1 vss {0.15f*wire_scale}
Cw_e2 e2 vss {0.15f*wire_scale}
Cw_enb_late enb_late vss {0.15f*wire_scale}
Cw_clrn clrn vss {0.15f*wire_scale}
Cw_rs_a rs_a vss {0.15f*wire_scale}
Cw_clr clr vss {0.15f*wire_scale}
Cw_el1 el1 vss {0.15f*wire_scale}
Cw_el2 el2 vss {0.15f*wire_scale}
Cw_en_late en_late vss {0.15f*wire_scale}
Cw_gkb gkb vss {0.15f*wire_scale}
Cw_gk_a gk_a vss {0.15f*wire_scale}
Cw_gck gck vss {0.15f*wire_scale}
Cw_gkb2 gkb2 vss {0.15f*wire_scale}
Cw_gkbb gkbb vss {0.15f*wire_scale}
Cw_gkb_a gkb_a vss {0.15f*wire_scale}
Cw_gckb gckb vss {0.15f*wire_scale}
Cw_gkbb2 gkbb2 vss {0.15f*wire_scale}
Cw_ck2 ck2 vss {0.15f*wire_scale}
Cw_ck2b ck2b vss {0.15f*wire_scale}
Cw_s_m s_m vss {0.15f*wire_scale}
Cw_s_mb s_mb vss {0.15f*wire_scale}
Cw_s_qb s_qb vss {0.15f*wire_scale}
Cw_s_1p s_1p vss {0.15f*wire_scale}
Cw_s_1n s_1n vss {0.15f*wire_scale}
Cw_s_2p s_2p vss {0.15f*wire_scale}
Cw_s_2n s_2n vss {0.15f*wire_scale}
Cw_s_3p s_3p vss {0.15f*wire_scale}
Cw_s_3n s_3n vss {0.15f*wire_scale}
Cw_s_4p s_4p vss {0.15f*wire_scale}
Cw_s_4n s_4n vss {0.15f*wire_scale}
Cw_c0_m c0_m vss {0.15f*wire_scale}
Cw_c0_mb c0_mb vss {0.15f*wire_scale}
Cw_c0_qb c0_qb vss {0.15f*wire_scale}
Cw_c0_1p c0_1p vss {0.15f*wire_scale}
Cw_c0_1n c0_1n vss {0.15f*wire_scale}
Cw_c0_2p c0_2p vss {0.15f*wire_scale}
Cw_c0_2n c0_2n vss {0.15f*wire_scale}
Cw_c0_3p c0_3p vss {0.15f*wire_scale}
Cw_c0_3n c0_3n vss {0.15f*wire_scale}
Cw_c0_4p c0_4p vss {0.15f*wire_scale}
Cw_c0_4n c0_4n vss {0.15f*wire_scale}
Cw_c1_m c1_m vss {0.15f*wire_scale}
Cw_c1_mb c1_mb vss {0.15f*wire_scale}
Cw_c1_qb c1_qb vss {0.15f*wire_scale}
Cw_c1_1p c1_1p vss {0.15f*wire_scale}
Cw_c1_1n c1_1n vss {0.15f*wire_scale}
Cw_c1_2p c1_2p vss {0.15f*wire_scale}
Cw_c1_2n c1_2n vss {0.15f*wire_scale}
Cw_c1_3p c1_3p vss {0.15f*wire_scale}
Cw_c1_3n c1_3n vss {0.15f*wire_scale}
Cw_c1_4p c1_4p vss {0.15f*wire_scale}
Cw_c1_4n c1_4n vss {0.15f*wire_scale}
Cw_c2_m c2_m vss {0.15f*wire_scale}
Cw_c2_mb c2_mb vss {0.15f*wire_scale}
Cw_c2_qb c2_qb vss {0.15f*wire_scale}
Cw_c2_1p c2_1p vss {0.15f*wire_scale}
Cw_c2_1n c2_1n vss {0.15f*wire_scale}
Cw_c2_2p c2_2p vss {0.15f*wire_scale}
Cw_c2_2n c2_2n vss {0.15f*wire_scale}
Cw_c2_3p c2_3p vss {0.15f*wire_scale}
Cw_c2_3n c2_3n vss {0.15f*wire_scale}
Cw_c2_4p c2_4p vss {0.15f*wire_scale}
Cw_c2_4n c2_4n vss {0.15f*wire_scale}
Cw_c3_m c3_m vss {0.15f*wire_scale}
Cw_c3_mb c3_mb vss {0.15f*wire_scale}
Cw_c3_qb c3_qb vss {0.15f*wire_scale}
Cw_c3_1p c3_1p vss {0.15f*wire_scale}
Cw_c3_1n c3_1n vss {0.15f*wire_scale}
Cw_c3_2p c3_2p vss {0.15f*wire_scale}
Cw_c3_2n c3_2n vss {0.15f*wire_scale}
Cw_c3_3p c3_3p vss {0.15f*wire_scale}
Cw_c3_3n c3_3n vss {0.15f*wire_scale}
Cw_c3_4p c3_4p vss {0.15f*wire_scale}
Cw_c3_4n c3_4n vss {0.15f*wire_scale}
Cw_c4_m c4_m vss {0.15f*wire_scale}
Cw_c4_mb c4_mb vss {0.15f*wire_scale}
Cw_c4_qb c4_qb vss {0.15f*wire_scale}
Cw_c4_1p c4_1p vss {0.15f*wire_scale}
Cw_c4_1n c4_1n vss {0.15f*wire_scale}
Cw_c4_2p c4_2p vss {0.15f*wire_scale}
Cw_c4_2n c4_2n vss {0.15f*wire_scale}
Cw_c4_3p c4_3p vss {0.15f*wire_scale}
Cw_c4_3n c4_3n vss {0.15f*wire_scale}
Cw_c4_4p c4_4p vss {0.15f*wire_scale}
Cw_c4_4n c4_4n vss {0.15f*wire_scale}
Cw_c5_m c5_m vss {0.15f*wire_scale}
Cw_c5_mb c5_mb vss {0.15f*wire_scale}
Cw_c5_qb c5_qb vss {0.15f*wire_scale}
Cw_c5_1p c5_1p vss {0.15f*wire_scale}
Cw_c5_1n c5_1n vss {0.15f*wire_scale}
Cw_c5_2p c5_2p vss {0.15f*wire_scale}
Cw_c5_2n c5_2n vss {0.15f*wire_scale}
Cw_c5_3p c5_3p vss {0.15f*wire_scale}
Cw_c5_3n c5_3n vss {0.15f*wire_scale}
Cw_c5_4p c5_4p vss {0.15f*wire_scale}
Cw_c5_4n c5_4n vss {0.15f*wire_scale}
Cw_c6_m c6_m vss {0.15f*wire_scale}
Cw_c6_mb c6_mb vss {0.15f*wire_scale}
Cw_c6_qb c6_qb vss {0.15f*wire_scale}
Cw_c6_1p c6_1p vss {0.15f*wire_scale}
Cw_c6_1n c6_1n vss {0.15f*wire_scale}
Cw_c6_2p c6_2p vss {0.15f*wire_scale}
Cw_c6_2n c6_2n vss {0.15f*wire_scale}
Cw_c6_3p c6_3p vss {0.15f*wire_scale}
Cw_c6_3n c6_3n vss {0.15f*wire_scale}
Cw_c6_4p c6_4p vss {0.15f*wire_scale}
Cw_c6_4n c6_4n vss {0.15f*wire_scale}
Cw_c7_m c7_m vss {0.15f*wire_scale}
Cw_c7_mb c7_mb vss {0.15f*wire_scale}
Cw_c7_qb c7_qb vss {0.15f*wire_scale}
Cw_c7_1p c7_1p vss {0.15f*wire_scale}
Cw_c7_1n c7_1n vss {0.15f*wire_scale}
Cw_c7_2p c7_2p vss {0.15f*wire_scale}
Cw_c7_2n c7_2n vss {0.15f*wire_scale}
Cw_c7_3p c7_3p vss {0.15f*wire_scale}
Cw_c7_3n c7_3n vss {0.15f*wire_scale}
Cw_c7_4p c7_4p vss {0.15f*wire_scale}
Cw_c7_4n c7_4n vss {0.15f*wire_scale}
Cw_c8_m c8_m vss {0.15f*wire_scale}
Cw_c8_mb c8_mb vss {0.15f*wire_scale}
Cw_c8_qb c8_qb vss {0.15f*wire_scale}
Cw_c8_1p c8_1p vss {0.15f*wire_scale}
Cw_c8_1n c8_1n vss {0.15f*wire_scale}
Cw_c8_2p c8_2p vss {0.15f*wire_scale}
Cw_c8_2n c8_2n vss {0.15f*wire_scale}
Cw_c8_3p c8_3p vss {0.15f*wire_scale}
Cw_c8_3n c8_3n vss {0.15f*wire_scale}
Cw_c8_4p c8_4p vss {0.15f*wire_scale}
Cw_c8_4n c8_4n vss {0.15f*wire_scale}
Cw_c9_m c9_m vss {0.15f*wire_scale}
Cw_c9_mb c9_mb vss {0.15f*wire_scale}
Cw_c9_qb c9_qb vss {0.15f*wire_scale}
Cw_c9_1p c9_1p vss {0.15f*wire_scale}
Cw_c9_1n c9_1n vss {0.15f*wire_scale}
Cw_c9_2p c9_2p vss {0.15f*wire_scale}
Cw_c9_2n c9_2n vss {0.15f*wire_scale}
Cw_c9_3p c9_3p vss {0.15f*wire_scale}
Cw_c9_3n c9_3n vss {0.15f*wire_scale}
Cw_c9_4p c9_4p vss {0.15f*wire_scale}
Cw_c9_4n c9_4n vss {0.15f*wire_scale}
Cw_ckb2 ckb2 vss {0.15f*wire_scale}
Cw_ckb2b ckb2b vss {0.15f*wire_scale}
Cw_t_m t_m vss {0.15f*wire_scale}
Cw_t_mb t_mb vss {0.15f*wire_scale}
Cw_t_qb t_qb vss {0.15f*wire_scale}
Cw_t_1p t_1p vss {0.15f*wire_scale}
Cw_t_1n t_1n vss {0.15f*wire_scale}
Cw_t_2p t_2p vss {0.15f*wire_scale}
Cw_t_2n t_2n vss {0.15f*wire_scale}
Cw_t_3p t_3p vss {0.15f*wire_scale}
Cw_t_3n t_3n vss {0.15f*wire_scale}
Cw_t_4p t_4p vss {0.15f*wire_scale}
Cw_t_4n t_4n vss {0.15f*wire_scale}
Cw_r1_m r1_m vss {0.15f*wire_scale}
Cw_r1_mb r1_mb vss {0.15f*wire_scale}
Cw_r1_qb r1_qb vss {0.15f*wire_scale}
Cw_r1_1p r1_1p vss {0.15f*wire_scale}
Cw_r1_1n r1_1n vss {0.15f*wire_scale}
Cw_r1_2p r1_2p vss {0.15f*wire_scale}
Cw_r1_2n r1_2n vss {0.15f*wire_scale}
Cw_r1_3p r1_3p vss {0.15f*wire_scale}
Cw_r1_3n r1_3n vss {0.15f*wire_scale}
Cw_r1_4p r1_4p vss {0.15f*wire_scale}
Cw_r1_4n r1_4n vss {0.15f*wire_scale}
.ends fcnt
