.subckt div vdd vss ck ckb mod1 mod0 half3 half2 half1 half0 fba fbab fbb fbbb fbc
* prescaler, 2/3 on ck: a = nor(a, b), b = a and mc
Npap1 pa_m1 a vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: one-period loop
Npap5 pa_m0 b pa_m1 vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: one-period loop
Npap2 pa_x ck pa_m0 vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: one-period loop
Npan1 pa_x a vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: one-period loop
Npan6 pa_x b vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: one-period loop
Npap3 pa_y ck vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: fast evaluate at 4.8 ghz
Npan2 pa_y pa_x pa_m2 vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: fast evaluate at 4.8 ghz
Npan3 pa_m2 ck vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: fast evaluate at 4.8 ghz
Npap4 a pa_y vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives b stage and inverter
Npan4 a ck pa_m3 vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives b stage and inverter
Npan5 pa_m3 pa_y vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives b stage and inverter
Npbp1 pb_m1 ab vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: one-period loop
Npbp5 pb_m0 mcn pb_m1 vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: one-period loop
Npbp2 pb_x ck pb_m0 vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: one-period loop
Npbn1 pb_x ab vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: one-period loop
Npbn6 pb_x mcn vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: one-period loop
Npbp3 pb_y ck vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: fast evaluate at 4.8 ghz
Npbn2 pb_y pb_x pb_m2 vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: fast evaluate at 4.8 ghz
Npbn3 pb_m2 ck vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: fast evaluate at 4.8 ghz
Npbp4 b pb_y vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: one gate load
Npbn4 b ck pb_m3 vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: one gate load
Npbn5 pb_m3 pb_y vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: one gate load
Niabp ab a vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: clocks the johnson pair
Niabn ab a vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: clocks the johnson pair

* johnson divide by four on the falling edge of a
Njap1 ja_m1 j1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: runs at ck/2 or slower
Njap2 ja_x ab ja_m1 vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: runs at ck/2 or slower
Njan1 ja_x j1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: runs at ck/2 or slower
Njap3 ja_y ab vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Njan2 ja_y ja_x ja_m2 vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Njan3 ja_m2 ab vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Njap4 j0 ja_y vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Njan4 j0 ab ja_m3 vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Njan5 ja_m3 ja_y vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Njbp1 jb_m1 j0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: runs at ck/2 or slower
Njbp2 jb_x ab jb_m1 vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: runs at ck/2 or slower
Njbn1 jb_x j0 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: runs at ck/2 or slower
Njbp3 jb_y ab vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Njbn2 jb_y jb_x jb_m2 vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Njbn3 jb_m2 ab vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Njbp4 j1n jb_y vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Njbn4 j1n ab jb_m3 vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Njbn5 jb_m3 jb_y vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nij1p j1 j1n vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: d line and control clocks
Nij1n j1 j1n vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: d line and control clocks
Nij0p j0n j0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: two gate loads
Nij0n j0n j0 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: two gate loads

* control, captured as j1 rises
Nih1p h1n half1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nih1n h1n half1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nynp1 yn_m mod0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: static, reference rate
Nynp2 yn_m h1n vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nynp3 yn mod1 yn_m vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nynn1 yn mod0 yn_k vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nynn2 yn_k h1n vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nynn3 yn mod1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nznp1 zn mod1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nznp2 zn h1n vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nznn1 zn mod1 zn_k vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nznn2 zn_k h1n vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nlxp1 lx_m1 h1n vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: holds for two periods
Nlxp2 x j1 lx_m1 vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: holds for two periods
Nlxn2 x j1n lx_m2 vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: holds for two periods
Nlxn1 lx_m2 h1n vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: holds for two periods
Nlyp1 ly_m1 yn vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: holds for two periods
Nlyp2 y j1 ly_m1 vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: holds for two periods
Nlyn2 y j1n ly_m2 vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: holds for two periods
Nlyn1 ly_m2 yn vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: holds for two periods
Nfzp1 fz_m1 zn vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: reference rate
Nfzp2 fz_x j1 fz_m1 vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: reference rate
Nfzn1 fz_x zn vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: reference rate
Nfzp3 fz_y j1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nfzn2 fz_y fz_x fz_m2 vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nfzn3 fz_m2 j1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nfzp4 z fz_y vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nfzn4 z j1 fz_m3 vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nfzn5 fz_m3 fz_y vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nfop1 fo_m1 half0 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: reference rate
Nfop2 fo_x j1 fo_m1 vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: reference rate
Nfon1 fo_x half0 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: reference rate
Nfop3 fo_y j1 vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nfon2 fo_y fo_x fo_m2 vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nfon3 fo_m2 j1 vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nfop4 oddn fo_y vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: six gate loads
Nfon4 oddn j1 fo_m3 vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: six gate loads
Nfon5 fo_m3 fo_y vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: six gate loads

* swallow select: mc = j1 (j0 x + j0n y) + j1n j0n z
Nmcn1 mcn j1 mc_a vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: settles within two periods
Nmcn2 mc_a j0 mc_b vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nmcn3 mc_b x vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nmcn4 mc_a j0n mc_c vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nmcn5 mc_c y vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nmcn6 mcn j1n mc_d vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nmcn7 mc_d j0n mc_e vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nmcn8 mc_e z vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nmcp1 mc_f j1n vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nmcp2 mc_f j0n vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nmcp3 mc_f z vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nmcp4 mcn j1 mc_f vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nmcp5 mc_g j0 mc_f vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nmcp6 mc_g x mc_f vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nmcp7 mcn j0n mc_g vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum
Nmcp8 mcn y mc_g vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: minimum

* retiming, fba
Nfap1 fa_m1 j1 vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nfap2 fa_x ck fa_m1 vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nfan1 fa_x j1 vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nfap3 fa_y ck vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nfan2 fa_y fa_x fa_m2 vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nfan3 fa_m2 ck vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nfap4 qan fa_y vdd vdd pmos_rvt l=21n nfin=3 asej=4.2e-15 adej=4.2e-15 psej=2.62e-7 pdej=2.62e-7 $ 3 fins: faster falling output edge evens the high time
Nfan4 qan ck fa_m3 vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: slower rising output edge evens the high time
Nfan5 fa_m3 fa_y vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: slower rising output edge evens the high time
Niap qa qan vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives the next flop and the latch
Nian qa qan vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives the next flop and the latch
Nlap1 la_m1 qa vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: half-period extension
Nlap2 qa2n ck la_m1 vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: half-period extension
Nlan2 qa2n ckb la_m2 vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: half-period extension
Nlan1 la_m2 qa vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: half-period extension
Noap1 sa qan vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Noap2 oa_m oddn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Noap3 sa qa2n oa_m vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Noan1 sa qan oa_k vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Noan2 oa_k qa2n vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Noan3 oa_k oddn vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nuap ua_o sa vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nuan ua_o sa vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nwap fba ua_o vdd vdd pmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ 4 fins: 2 ff of gate and wire
Nwan fba ua_o vss vss nmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ 4 fins: 2 ff of gate and wire
Ntap ta_o vss sa vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: stands in for one inverter delay
Ntan ta_o vdd sa vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: stands in for one inverter delay
Nvap fbab ta_o vdd vdd pmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ 4 fins: 2 ff of gate and wire
Nvan fbab ta_o vss vss nmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ 4 fins: 2 ff of gate and wire

* retiming, fbb one period later
Nfbp1 fb_m1 qa vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nfbp2 fb_x ck fb_m1 vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nfbn1 fb_x qa vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nfbp3 fb_y ck vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nfbn2 fb_y fb_x fb_m2 vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nfbn3 fb_m2 ck vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nfbp4 qbn fb_y vdd vdd pmos_rvt l=21n nfin=3 asej=4.2e-15 adej=4.2e-15 psej=2.62e-7 pdej=2.62e-7 $ 3 fins: faster falling output edge evens the high time
Nfbn4 qbn ck fb_m3 vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: slower rising output edge evens the high time
Nfbn5 fb_m3 fb_y vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7 $ 1 fin: slower rising output edge evens the high time
Nibp qb qbn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives the next flop and the latch
Nibn qb qbn vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: drives the next flop and the latch
Nlbp1 lb_m1 qb vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: half-period extension
Nlbp2 qb2n ck lb_m1 vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: half-period extension
Nlbn2 qb2n ckb lb_m2 vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: half-period extension
Nlbn1 lb_m2 qb vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: half-period extension
Nobp1 sb qbn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nobp2 ob_m oddn vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nobp3 sb qb2n ob_m vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nobn1 sb qbn ob_k vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nobn2 ob_k qb2n vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nobn3 ob_k oddn vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nubp ub_o sb vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nubn ub_o sb vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: matched path
Nwbp fbb ub_o vdd vdd pmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ 4 fins: 2 ff of gate and wire
Nwbn fbb ub_o vss vss nmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ 4 fins: 2 ff of gate and wire
Ntbp tb_o vss sb vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: stands in for one inverter delay
Ntbn tb_o vdd sb vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: stands in for one inverter delay
Nvbp fbbb tb_o vdd vdd pmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ 4 fins: 2 ff of gate and wire
Nvbn fbbb tb_o vss vss nmos_rvt l=21n nfin=4 asej=5.6e-15 adej=5.6e-15 psej=3.16e-7 pdej=3.16e-7 $ 4 fins: 2 ff of gate and wire

* fbc, a copy of fbb
Nucp uc_o sb vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: same input load as the dummy on sa
Nucn uc_o sb vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: same input load as the dummy on sa
Nwcp fbc uc_o vdd vdd pmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7 $ 8 fins: 16 wreg clock pins and the logic bridge
Nwcn fbc uc_o vss vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7 $ 8 fins: 16 wreg clock pins and the logic bridge

* dummy loads for matching
Ndap da_o sa vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: copies the fbc inverter on sb
Ndan da_o sa vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: copies the fbc inverter on sb
Ndrp dr_o qb vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: copies the fbb flop input on qa
Ndrn dr_o qb vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7 $ 2 fins: copies the fbb flop input on qa

* wire loads
Cw_pa_m1 pa_m1 vss {0.15f*wire_scale}
Cw_a a vss {0.15f*wire_scale}
Cw_pa_m0 pa_m0 vss {0.15f*wire_scale}
Cw_b b vss {0.15f*wire_scale}
Cw_pa_x pa_x vss {0.15f*wire_scale}
Cw_pa_y pa_y vss {0.15f*wire_scale}
Cw_pa_m2 pa_m2 vss {0.15f*wire_scale}
Cw_pa_m3 pa_m3 vss {0.15f*wire_scale}
Cw_pb_m1 pb_m1 vss {0.15f*wire_scale}
Cw_ab ab vss {0.15f*wire_scale}
Cw_pb_m0 pb_m0 vss {0.15f*wire_scale}
Cw_mcn mcn vss {0.15f*wire_scale}
Cw_pb_x pb_x vss {0.15f*wire_scale}
Cw_pb_y pb_y vss {0.15f*wire_scale}
Cw_pb_m2 pb_m2 vss {0.15f*wire_scale}
Cw_pb_m3 pb_m3 vss {0.15f*wire_scale}
Cw_ja_m1 ja_m1 vss {0.15f*wire_scale}
Cw_j1 j1 vss {0.15f*wire_scale}
Cw_ja_x ja_x vss {0.15f*wire_scale}
Cw_ja_y ja_y vss {0.15f*wire_scale}
Cw_ja_m2 ja_m2 vss {0.15f*wire_scale}
Cw_j0 j0 vss {0.15f*wire_scale}
Cw_ja_m3 ja_m3 vss {0.15f*wire_scale}
Cw_jb_m1 jb_m1 vss {0.15f*wire_scale}
Cw_jb_x jb_x vss {0.15f*wire_scale}
Cw_jb_y jb_y vss {0.15f*wire_scale}
Cw_jb_m2 jb_m2 vss {0.15f*wire_scale}
Cw_j1n j1n vss {0.15f*wire_scale}
Cw_jb_m3 jb_m3 vss {0.15f*wire_scale}
Cw_j0n j0n vss {0.15f*wire_scale}
Cw_h1n h1n vss {0.15f*wire_scale}
Cw_yn_m yn_m vss {0.15f*wire_scale}
Cw_yn yn vss {0.15f*wire_scale}
Cw_yn_k yn_k vss {0.15f*wire_scale}
Cw_zn zn vss {0.15f*wire_scale}
Cw_zn_k zn_k vss {0.15f*wire_scale}
Cw_lx_m1 lx_m1 vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_lx_m2 lx_m2 vss {0.15f*wire_scale}
Cw_ly_m1 ly_m1 vss {0.15f*wire_scale}
Cw_y y vss {0.15f*wire_scale}
Cw_ly_m2 ly_m2 vss {0.15f*wire_scale}
Cw_fz_m1 fz_m1 vss {0.15f*wire_scale}
Cw_fz_x fz_x vss {0.15f*wire_scale}
Cw_fz_y fz_y vss {0.15f*wire_scale}
Cw_fz_m2 fz_m2 vss {0.15f*wire_scale}
Cw_z z vss {0.15f*wire_scale}
Cw_fz_m3 fz_m3 vss {0.15f*wire_scale}
Cw_fo_m1 fo_m1 vss {0.15f*wire_scale}
Cw_fo_x fo_x vss {0.15f*wire_scale}
Cw_fo_y fo_y vss {0.15f*wire_scale}
Cw_fo_m2 fo_m2 vss {0.15f*wire_scale}
Cw_oddn oddn vss {0.15f*wire_scale}
Cw_fo_m3 fo_m3 vss {0.15f*wire_scale}
Cw_mc_a mc_a vss {0.15f*wire_scale}
Cw_mc_b mc_b vss {0.15f*wire_scale}
Cw_mc_c mc_c vss {0.15f*wire_scale}
Cw_mc_d mc_d vss {0.15f*wire_scale}
Cw_mc_e mc_e vss {0.15f*wire_scale}
Cw_mc_f mc_f vss {0.15f*wire_scale}
Cw_mc_g mc_g vss {0.15f*wire_scale}
Cw_fa_m1 fa_m1 vss {0.15f*wire_scale}
Cw_fa_x fa_x vss {0.15f*wire_scale}
Cw_fa_y fa_y vss {0.15f*wire_scale}
Cw_fa_m2 fa_m2 vss {0.15f*wire_scale}
Cw_qan qan vss {0.15f*wire_scale}
Cw_fa_m3 fa_m3 vss {0.15f*wire_scale}
Cw_qa qa vss {0.15f*wire_scale}
Cw_la_m1 la_m1 vss {0.15f*wire_scale}
Cw_qa2n qa2n vss {0.15f*wire_scale}
Cw_la_m2 la_m2 vss {0.15f*wire_scale}
Cw_sa sa vss {0.15f*wire_scale}
Cw_oa_m oa_m vss {0.15f*wire_scale}
Cw_oa_k oa_k vss {0.15f*wire_scale}
Cw_ua_o ua_o vss {0.15f*wire_scale}
Cw_ta_o ta_o vss {0.15f*wire_scale}
Cw_fb_m1 fb_m1 vss {0.15f*wire_scale}
Cw_fb_x fb_x vss {0.15f*wire_scale}
Cw_fb_y fb_y vss {0.15f*wire_scale}
Cw_fb_m2 fb_m2 vss {0.15f*wire_scale}
Cw_qbn qbn vss {0.15f*wire_scale}
Cw_fb_m3 fb_m3 vss {0.15f*wire_scale}
Cw_qb qb vss {0.15f*wire_scale}
Cw_lb_m1 lb_m1 vss {0.15f*wire_scale}
Cw_qb2n qb2n vss {0.15f*wire_scale}
Cw_lb_m2 lb_m2 vss {0.15f*wire_scale}
Cw_sb sb vss {0.15f*wire_scale}
Cw_ob_m ob_m vss {0.15f*wire_scale}
Cw_ob_k ob_k vss {0.15f*wire_scale}
Cw_ub_o ub_o vss {0.15f*wire_scale}
Cw_tb_o tb_o vss {0.15f*wire_scale}
Cw_uc_o uc_o vss {0.15f*wire_scale}
Cw_da_o da_o vss {0.15f*wire_scale}
Cw_dr_o dr_o vss {0.15f*wire_scale}
.ends div
