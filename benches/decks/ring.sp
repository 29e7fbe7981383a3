* ring, buffer and their loads as at the analog top; the deck drives vdd, vss, en, vctrl,
* pre, vbpv, cc1, cc0 and bt14 to bt0
Xvco vdd vss en pre vctrl vbpv cc1 cc0 bt14 bt13 bt12 bt11 bt10 bt9 bt8 bt7 bt6 bt5 bt4 bt3 bt2 bt1 bt0 outp outn vco
Xbuf vdd vss outp outn ck ckb vco_buf
Cw_outp outp vss {1f*wire_scale}
Cw_outn outn vss {1f*wire_scale}
Cw_ck ck vss {2f*wire_scale}
Cw_ckb ckb vss {2f*wire_scale}

* clock gates of the divider (31 fins on ck, 4 on ckb) and the counter (2 on each)
Nload_ckp load_ck ck vdd vdd pmos_rvt l=21n nfin=17 asej=2.38e-14 adej=2.38e-14 psej=1.018e-06 pdej=1.018e-06
Nload_ckn load_ck ck vss vss nmos_rvt l=21n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-07 pdej=9.64e-07
Nload_ckbp load_ckb ckb vdd vdd pmos_rvt l=21n nfin=3 asej=4.2e-15 adej=4.2e-15 psej=2.62e-07 pdej=2.62e-07
Nload_ckbn load_ckb ckb vss vss nmos_rvt l=21n nfin=3 asej=4.2e-15 adej=4.2e-15 psej=2.62e-07 pdej=2.62e-07
Cw_load_ck load_ck vss {1f*wire_scale}
Cw_load_ckb load_ckb vss {1f*wire_scale}

* output driver into the sampling load
Xdrv vdd vss ck ckout drv
Cw_ckout ckout vss {10f*wire_scale}
.include adc_load.sp
Xadc ckout vss adc_load
