* inverter with a garbled load line
.lib cornerMOSlv.lib mos_tt
.temp 25
vvdd vdd 0 1.2
va a 0 pwl(0 0 0.2n 0 0.45n 1.2)
x0 y a 0 0 sg13_lv_nmos w=0.69u l=0.13u
x1 y a vdd vdd sg13_lv_pmos w=1.03u l=0.13u
cy y 0 = 12f f
.control
set noaskquit
tran 1p 2n
meas tran d_Y_a TRIG v(a) VAL=0.6 RISE=1 TARG v(y) VAL=0.6 FALL=1
echo "RESULT 0 d_Y_a $&d_Y_a"
quit
.endc
.end
