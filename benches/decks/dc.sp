* bias, tracking cell, detector and filter at dc, as at the preset; the deck's first lines
* include the corner's header and the cells

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vgain2 gain2 0 0
Vgain1 gain1 0 {vdd}
Vgain0 gain0 0 {vdd}
Vpsel1 psel1 0 0
Vpsel0 psel0 0 0
Xbias vdd vss en gain2 gain1 gain0 psel1 psel0 vbn vbp vbpv vpre bias
Cw_vbn vbn vss {1f*wire_scale}
Cw_vbp vbp vss {1f*wire_scale}
Cw_vbpv vbpv vss {1f*wire_scale}
Cw_vpre vpre vss {1f*wire_scale}

* tracking cell held, trim at vpre
Vhold hold 0 {vdd}
Vctl vctrl 0 0.35
Xtrack vdd vss en hold vctrl vpre vbpv trim track

* detector with out and dmy held mid-window; ref high, feedback low or high, weight 8
Vref ref 0 {vdd}
Vrefb refb 0 0
Vfb fb 0 0
Vfbb fbb_n 0 {vdd}
Vpark park 0 0
Xpdpi vdd vss ref refb fb fbb_n fb fbb_n t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vbn vbp out dmy park pdpi
Vout out 0 0.35
Vdmy dmy 0 0.35
Vt15 t15 0 0
Vt14 t14 0 0
Vt13 t13 0 0
Vt12 t12 0 0
Vt11 t11 0 0
Vt10 t10 0 0
Vt9 t9 0 0
Vt8 t8 0 0
Vt7 t7 0 {vdd}
Vt6 t6 0 {vdd}
Vt5 t5 0 {vdd}
Vt4 t4 0 {vdd}
Vt3 t3 0 {vdd}
Vt2 t2 0 {vdd}
Vt1 t1 0 {vdd}
Vt0 t0 0 {vdd}

* filter preset, with a test current into the node of C1
Xlpf vdd fctrl vss vdd vpre lpf
Itest 0 xlpf.zero 0

.control
let supply = @vdd[dc]
foreach code 0 1 2 3 4 5 6 7
    let b2 = floor($code / 4)
    let b1 = floor($code / 2) - 2 * b2
    let b0 = $code - 2 * floor($code / 2)
    alter vgain2 = b2 * supply
    alter vgain1 = b1 * supply
    alter vgain0 = b0 * supply
    alter vfb = 0
    alter vfbb = supply
    op
    let value = i(vout)
    set sink = "$&value"
    alter vfb = supply
    alter vfbb = 0
    op
    let value = i(vout)
    set source = "$&value"
    alter vpsel0 = supply
    op
    let value = v(vpre)
    set up = "$&value"
    alter vpsel0 = 0
    alter vpsel1 = supply
    op
    let value = v(vpre)
    set down = "$&value"
    alter vpsel1 = 0
    echo "gain $code $sink $source $up $down" >> dc_codes.txt
end

* gain code 3 and psel 00, as after calibration
alter vgain2 = 0
alter vgain1 = supply
alter vgain0 = supply
op
let value = v(vpre)
set vpre = "$&value"
let value = v(vbpv)
echo "vbpv $&value" > dc_bias.txt
let value = v(xlpf.zero)
set zero0 = "$&value"
alter vpark = supply
op
let value = i(vout)
set parked_a = "$&value"
alter vfb = 0
alter vfbb = supply
op
let value = i(vout)
set parked_b = "$&value"
alter itest = 10u
op
let value = v(xlpf.zero)
set zero1 = "$&value"
echo "vpre $vpre" >> dc_codes.txt
echo "parked $parked_a $parked_b" >> dc_codes.txt
echo "preset $zero0 $zero1" >> dc_codes.txt
.endc
