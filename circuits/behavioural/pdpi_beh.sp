* behavioural XOR detector/interpolator with the filter's sign convention
* current into out = itot (1/2 - (1 - w/16) x(ref, fba) - (w/16) x(ref, fbb))
.subckt pdpi_beh vdd vss ref fba fbb t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 out itot=192u
Bw w vss v={(v(t0)+v(t1)+v(t2)+v(t3)+v(t4)+v(t5)+v(t6)+v(t7)+v(t8)+v(t9)+v(t10)+v(t11)+v(t12)+v(t13)+v(t14)+v(t15))/v(vdd)}
Bra ra vss v={min(max(v(ref)/v(vdd),0),1)}
Bfa fa vss v={min(max(v(fba)/v(vdd),0),1)}
Bfb fb vss v={min(max(v(fbb)/v(vdd),0),1)}
Bout vss out i={itot*(0.5 - (1 - v(w)/16)*(v(ra) + v(fa) - 2*v(ra)*v(fa)) - (v(w)/16)*(v(ra) + v(fb) - 2*v(ra)*v(fb)))}
.ends pdpi_beh
