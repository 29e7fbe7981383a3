.subckt wreg vdd vss ck d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
* bit 15
Nb15p1 x15 d15 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb15n2 x15 ck b15_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb15n1 b15_a d15 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb15n3 y15 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb15p3 b15_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb15p2 y15 x15 b15_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb15p5 b15_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb15p4 z15 y15 b15_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb15n4 z15 y15 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb15p6 t15 z15 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb15n6 t15 z15 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* bit 14
Nb14p1 x14 d14 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb14n2 x14 ck b14_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb14n1 b14_a d14 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb14n3 y14 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb14p3 b14_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb14p2 y14 x14 b14_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb14p5 b14_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb14p4 z14 y14 b14_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb14n4 z14 y14 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb14p6 t14 z14 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb14n6 t14 z14 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* bit 13
Nb13p1 x13 d13 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb13n2 x13 ck b13_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb13n1 b13_a d13 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb13n3 y13 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb13p3 b13_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb13p2 y13 x13 b13_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb13p5 b13_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb13p4 z13 y13 b13_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb13n4 z13 y13 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb13p6 t13 z13 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb13n6 t13 z13 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* bit 12
Nb12p1 x12 d12 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb12n2 x12 ck b12_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb12n1 b12_a d12 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb12n3 y12 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb12p3 b12_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb12p2 y12 x12 b12_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb12p5 b12_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb12p4 z12 y12 b12_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb12n4 z12 y12 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb12p6 t12 z12 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb12n6 t12 z12 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* bit 11
Nb11p1 x11 d11 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb11n2 x11 ck b11_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb11n1 b11_a d11 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb11n3 y11 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb11p3 b11_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb11p2 y11 x11 b11_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb11p5 b11_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb11p4 z11 y11 b11_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb11n4 z11 y11 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb11p6 t11 z11 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb11n6 t11 z11 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* bit 10
Nb10p1 x10 d10 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb10n2 x10 ck b10_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb10n1 b10_a d10 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb10n3 y10 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb10p3 b10_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb10p2 y10 x10 b10_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb10p5 b10_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb10p4 z10 y10 b10_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb10n4 z10 y10 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb10p6 t10 z10 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb10n6 t10 z10 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* bit 9
Nb9p1 x9 d9 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb9n2 x9 ck b9_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb9n1 b9_a d9 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb9n3 y9 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb9p3 b9_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb9p2 y9 x9 b9_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb9p5 b9_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb9p4 z9 y9 b9_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb9n4 z9 y9 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb9p6 t9 z9 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb9n6 t9 z9 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* bit 8
Nb8p1 x8 d8 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb8n2 x8 ck b8_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb8n1 b8_a d8 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb8n3 y8 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb8p3 b8_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb8p2 y8 x8 b8_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb8p5 b8_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb8p4 z8 y8 b8_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb8n4 z8 y8 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb8p6 t8 z8 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb8n6 t8 z8 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* bit 7
Nb7p1 x7 d7 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb7n2 x7 ck b7_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb7n1 b7_a d7 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb7n3 y7 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb7p3 b7_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb7p2 y7 x7 b7_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb7p5 b7_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb7p4 z7 y7 b7_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb7n4 z7 y7 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb7p6 t7 z7 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb7n6 t7 z7 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* bit 6
Nb6p1 x6 d6 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb6n2 x6 ck b6_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb6n1 b6_a d6 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb6n3 y6 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb6p3 b6_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb6p2 y6 x6 b6_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb6p5 b6_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb6p4 z6 y6 b6_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb6n4 z6 y6 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb6p6 t6 z6 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb6n6 t6 z6 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* bit 5
Nb5p1 x5 d5 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb5n2 x5 ck b5_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb5n1 b5_a d5 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb5n3 y5 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb5p3 b5_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb5p2 y5 x5 b5_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb5p5 b5_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb5p4 z5 y5 b5_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb5n4 z5 y5 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb5p6 t5 z5 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb5n6 t5 z5 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* bit 4
Nb4p1 x4 d4 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb4n2 x4 ck b4_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb4n1 b4_a d4 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb4n3 y4 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb4p3 b4_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb4p2 y4 x4 b4_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb4p5 b4_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb4p4 z4 y4 b4_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb4n4 z4 y4 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb4p6 t4 z4 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb4n6 t4 z4 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* bit 3
Nb3p1 x3 d3 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb3n2 x3 ck b3_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb3n1 b3_a d3 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb3n3 y3 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb3p3 b3_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb3p2 y3 x3 b3_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb3p5 b3_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb3p4 z3 y3 b3_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb3n4 z3 y3 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb3p6 t3 z3 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb3n6 t3 z3 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* bit 2
Nb2p1 x2 d2 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb2n2 x2 ck b2_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb2n1 b2_a d2 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb2n3 y2 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb2p3 b2_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb2p2 y2 x2 b2_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb2p5 b2_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb2p4 z2 y2 b2_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb2n4 z2 y2 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb2p6 t2 z2 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb2n6 t2 z2 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* bit 1
Nb1p1 x1 d1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb1n2 x1 ck b1_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb1n1 b1_a d1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb1n3 y1 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb1p3 b1_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb1p2 y1 x1 b1_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb1p5 b1_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb1p4 z1 y1 b1_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb1n4 z1 y1 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb1p6 t1 z1 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb1n6 t1 z1 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* bit 0
Nb0p1 x0 d0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: loads once a reference cycle
Nb0n2 x0 ck b0_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb0n1 b0_a d0 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nb0n3 y0 ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb0p3 b0_b ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: clock pin kept small for fbc
Nb0p2 y0 x0 b0_b vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: y settles before z can glitch
Nb0p5 b0_c ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb0p4 z0 y0 b0_c vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: weak pull-up keeps the glitch small
Nb0n4 z0 y0 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: wins over the pull-up
Nb0p6 t0 z0 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire
Nb0n6 t0 z0 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives one steering pair and its wire

* wire loads
Cw_x15 x15 vss {0.15f*wire_scale}
Cw_b15_a b15_a vss {0.15f*wire_scale}
Cw_y15 y15 vss {0.15f*wire_scale}
Cw_b15_b b15_b vss {0.15f*wire_scale}
Cw_b15_c b15_c vss {0.15f*wire_scale}
Cw_z15 z15 vss {0.15f*wire_scale}
Cw_x14 x14 vss {0.15f*wire_scale}
Cw_b14_a b14_a vss {0.15f*wire_scale}
Cw_y14 y14 vss {0.15f*wire_scale}
Cw_b14_b b14_b vss {0.15f*wire_scale}
Cw_b14_c b14_c vss {0.15f*wire_scale}
Cw_z14 z14 vss {0.15f*wire_scale}
Cw_x13 x13 vss {0.15f*wire_scale}
Cw_b13_a b13_a vss {0.15f*wire_scale}
Cw_y13 y13 vss {0.15f*wire_scale}
Cw_b13_b b13_b vss {0.15f*wire_scale}
Cw_b13_c b13_c vss {0.15f*wire_scale}
Cw_z13 z13 vss {0.15f*wire_scale}
Cw_x12 x12 vss {0.15f*wire_scale}
Cw_b12_a b12_a vss {0.15f*wire_scale}
Cw_y12 y12 vss {0.15f*wire_scale}
Cw_b12_b b12_b vss {0.15f*wire_scale}
Cw_b12_c b12_c vss {0.15f*wire_scale}
Cw_z12 z12 vss {0.15f*wire_scale}
Cw_x11 x11 vss {0.15f*wire_scale}
Cw_b11_a b11_a vss {0.15f*wire_scale}
Cw_y11 y11 vss {0.15f*wire_scale}
Cw_b11_b b11_b vss {0.15f*wire_scale}
Cw_b11_c b11_c vss {0.15f*wire_scale}
Cw_z11 z11 vss {0.15f*wire_scale}
Cw_x10 x10 vss {0.15f*wire_scale}
Cw_b10_a b10_a vss {0.15f*wire_scale}
Cw_y10 y10 vss {0.15f*wire_scale}
Cw_b10_b b10_b vss {0.15f*wire_scale}
Cw_b10_c b10_c vss {0.15f*wire_scale}
Cw_z10 z10 vss {0.15f*wire_scale}
Cw_x9 x9 vss {0.15f*wire_scale}
Cw_b9_a b9_a vss {0.15f*wire_scale}
Cw_y9 y9 vss {0.15f*wire_scale}
Cw_b9_b b9_b vss {0.15f*wire_scale}
Cw_b9_c b9_c vss {0.15f*wire_scale}
Cw_z9 z9 vss {0.15f*wire_scale}
Cw_x8 x8 vss {0.15f*wire_scale}
Cw_b8_a b8_a vss {0.15f*wire_scale}
Cw_y8 y8 vss {0.15f*wire_scale}
Cw_b8_b b8_b vss {0.15f*wire_scale}
Cw_b8_c b8_c vss {0.15f*wire_scale}
Cw_z8 z8 vss {0.15f*wire_scale}
Cw_x7 x7 vss {0.15f*wire_scale}
Cw_b7_a b7_a vss {0.15f*wire_scale}
Cw_y7 y7 vss {0.15f*wire_scale}
Cw_b7_b b7_b vss {0.15f*wire_scale}
Cw_b7_c b7_c vss {0.15f*wire_scale}
Cw_z7 z7 vss {0.15f*wire_scale}
Cw_x6 x6 vss {0.15f*wire_scale}
Cw_b6_a b6_a vss {0.15f*wire_scale}
Cw_y6 y6 vss {0.15f*wire_scale}
Cw_b6_b b6_b vss {0.15f*wire_scale}
Cw_b6_c b6_c vss {0.15f*wire_scale}
Cw_z6 z6 vss {0.15f*wire_scale}
Cw_x5 x5 vss {0.15f*wire_scale}
Cw_b5_a b5_a vss {0.15f*wire_scale}
Cw_y5 y5 vss {0.15f*wire_scale}
Cw_b5_b b5_b vss {0.15f*wire_scale}
Cw_b5_c b5_c vss {0.15f*wire_scale}
Cw_z5 z5 vss {0.15f*wire_scale}
Cw_x4 x4 vss {0.15f*wire_scale}
Cw_b4_a b4_a vss {0.15f*wire_scale}
Cw_y4 y4 vss {0.15f*wire_scale}
Cw_b4_b b4_b vss {0.15f*wire_scale}
Cw_b4_c b4_c vss {0.15f*wire_scale}
Cw_z4 z4 vss {0.15f*wire_scale}
Cw_x3 x3 vss {0.15f*wire_scale}
Cw_b3_a b3_a vss {0.15f*wire_scale}
Cw_y3 y3 vss {0.15f*wire_scale}
Cw_b3_b b3_b vss {0.15f*wire_scale}
Cw_b3_c b3_c vss {0.15f*wire_scale}
Cw_z3 z3 vss {0.15f*wire_scale}
Cw_x2 x2 vss {0.15f*wire_scale}
Cw_b2_a b2_a vss {0.15f*wire_scale}
Cw_y2 y2 vss {0.15f*wire_scale}
Cw_b2_b b2_b vss {0.15f*wire_scale}
Cw_b2_c b2_c vss {0.15f*wire_scale}
Cw_z2 z2 vss {0.15f*wire_scale}
Cw_x1 x1 vss {0.15f*wire_scale}
Cw_b1_a b1_a vss {0.15f*wire_scale}
Cw_y1 y1 vss {0.15f*wire_scale}
Cw_b1_b b1_b vss {0.15f*wire_scale}
Cw_b1_c b1_c vss {0.15f*wire_scale}
Cw_z1 z1 vss {0.15f*wire_scale}
Cw_x0 x0 vss {0.15f*wire_scale}
Cw_b0_a b0_a vss {0.15f*wire_scale}
Cw_y0 y0 vss {0.15f*wire_scale}
Cw_b0_b b0_b vss {0.15f*wire_scale}
Cw_b0_c b0_c vss {0.15f*wire_scale}
Cw_z0 z0 vss {0.15f*wire_scale}
.ends wreg
