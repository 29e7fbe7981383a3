* tonra analog top: every block wired with its between-block wire loads
* the logic (modulator, sequencer) sits outside and drives the code ports

.subckt tonra vdd vss en ref refb
+ bt14 bt13 bt12 bt11 bt10 bt9 bt8 bt7 bt6 bt5 bt4 bt3 bt2 bt1 bt0 cc1 cc0
+ gain2 gain1 gain0 psel1 psel0 pre hold cnt_en
+ mod1 mod0 half3 half2 half1 half0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ fbc q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qp rb1 rb0 ckout

* bias
Xbias vdd vss en gain2 gain1 gain0 psel1 psel0 vbn vbp vbpv vpre bias

* oscillator and buffer
Xvco vdd vss en pre vctrl vbpv cc1 cc0 bt14 bt13 bt12 bt11 bt10 bt9 bt8 bt7 bt6 bt5 bt4 bt3 bt2 bt1 bt0 outp outn vco
Xbuf vdd vss outp outn ck ckb vco_buf

* divider, counter, weight register
Xdiv vdd vss ck ckb mod1 mod0 half3 half2 half1 half0 fba fbab fbb fbbb fbc div
Xcnt vdd vss cnt_en ck ckb q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qp rb1 rb0 fcnt
Xwreg vdd vss fbc d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 wreg

* detector, buffer, filter
Xpdpi vdd vss ref refb fba fbab fbb fbbb t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vbn vbp vctrl dmy pre pdpi
Xug vdd vss vbn vctrl dmy ugbuf
Xlpf vdd vctrl vss pre vpre lpf
Xtrack vdd vss en hold vctrl vpre vbpv trim track

* output driver
Xdrv vdd vss ck ckout drv

* wire loads between blocks
Cw_ck ck vss {2f*wire_scale}
Cw_ckb ckb vss {2f*wire_scale}
Cw_outp outp vss {1f*wire_scale}
Cw_outn outn vss {1f*wire_scale}
Cw_vctrl vctrl vss {1f*wire_scale}
Cw_dmy dmy vss {1f*wire_scale}
Cw_vbn vbn vss {1f*wire_scale}
Cw_vbp vbp vss {1f*wire_scale}
Cw_vbpv vbpv vss {1f*wire_scale}
Cw_vpre vpre vss {1f*wire_scale}
Cw_fba fba vss {1f*wire_scale}
Cw_fbab fbab vss {1f*wire_scale}
Cw_fbb fbb vss {1f*wire_scale}
Cw_fbbb fbbb vss {1f*wire_scale}
Cw_fbc fbc vss {1f*wire_scale}
Cw_ref ref vss {1f*wire_scale}
Cw_refb refb vss {1f*wire_scale}
Cw_ckout ckout vss {10f*wire_scale}
Cw_t15 t15 vss {1f*wire_scale}
Cw_t14 t14 vss {1f*wire_scale}
Cw_t13 t13 vss {1f*wire_scale}
Cw_t12 t12 vss {1f*wire_scale}
Cw_t11 t11 vss {1f*wire_scale}
Cw_t10 t10 vss {1f*wire_scale}
Cw_t9 t9 vss {1f*wire_scale}
Cw_t8 t8 vss {1f*wire_scale}
Cw_t7 t7 vss {1f*wire_scale}
Cw_t6 t6 vss {1f*wire_scale}
Cw_t5 t5 vss {1f*wire_scale}
Cw_t4 t4 vss {1f*wire_scale}
Cw_t3 t3 vss {1f*wire_scale}
Cw_t2 t2 vss {1f*wire_scale}
Cw_t1 t1 vss {1f*wire_scale}
Cw_t0 t0 vss {1f*wire_scale}
.ends tonra
