* vaspread case_nor2_2 case seed 500003
.lib cornerMOSlv.lib mos_tt_mismatch
.temp 25
.option noinit

* CELL
.subckt case_nor2_2 Y A B VDD VSS
XP0 net1 A VDD VDD sg13_lv_pmos w=2.2u l=0.15u ng=1 m=2
XP1 Y B net1 VDD sg13_lv_pmos w=1.5u
+ l=130.00n ng=1
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2 Y B VSS VSS sg13_lv_nmos w=640n l=0.13u ng=1 m=1
.ends
* BENCH
vvdd vdd 0 1.2
vvss vss 0 0
va a 0 pulse(0 0 0 1n 1n 1n 1)
vb b 0 pulse(0 0 0 1n 1n 1n 1)
xdut y a b vdd vss case_nor2_2
cload_y y 0 1f

.control
set num_threads=1
setseed 500003
reset
echo "@@ PARAMETERS"
print @n.xdut.xp0.nsg13_lv_pmos[delvto] @n.xdut.xp0.nsg13_lv_pmos[factuo] @n.xdut.xp0.nsg13_lv_pmos[w] @n.xdut.xp0.nsg13_lv_pmos[l] 
print @n.xdut.xp1.nsg13_lv_pmos[delvto] @n.xdut.xp1.nsg13_lv_pmos[factuo] @n.xdut.xp1.nsg13_lv_pmos[w] @n.xdut.xp1.nsg13_lv_pmos[l] 
print @n.xdut.xn0.nsg13_lv_nmos[delvto] @n.xdut.xn0.nsg13_lv_nmos[factuo] @n.xdut.xn0.nsg13_lv_nmos[w] @n.xdut.xn0.nsg13_lv_nmos[l] 
print @n.xdut.xn1.nsg13_lv_nmos[delvto] @n.xdut.xn1.nsg13_lv_nmos[factuo] @n.xdut.xn1.nsg13_lv_nmos[w] @n.xdut.xn1.nsg13_lv_nmos[l] 
print @n.xdut.xn2.nsg13_lv_nmos[delvto] @n.xdut.xn2.nsg13_lv_nmos[factuo] @n.xdut.xn2.nsg13_lv_nmos[w] @n.xdut.xn2.nsg13_lv_nmos[l] 
echo "@@ END PARAMETERS"

* A_Y_neg.0.18.6000.1.00000
alter cload_y 1e-15
alter @va[pulse] = [ 0 1.2 0 3.1e-11 3.1e-11 1 2 ]
alter @vb[pulse] = [ 0 0 0 1n 1n 1n 1 ]
tran 1.66667e-12 4.03333e-10 0 1.66667e-12
echo "@@ BEGIN A_Y_neg.0.18.6000.1.00000/rise o1 d1 t1 m1 n1 c1 k1 e1 v1"
meas tran o1 find v(y) at=0
meas tran d1 trig v(a) val=0.6 td=0 rise=1 targ v(y) val=0.6 td=0 fall=1
meas tran t1 trig v(y) val=0.96 td=0 fall=1 targ v(y) val=0.24 td=0 fall=1
meas tran m1 when v(y)=0.6 td=0 fall=1
meas tran n1 when v(y)=0.6 td=0 fall=LAST
meas tran c1 when v(y)=0.24 td=0 fall=1
meas tran k1 when v(y)=0.24 td=0 fall=LAST
meas tran e1 when v(y)=0.012 td=0 fall=1
meas tran v1 find v(y) at=4e-10
echo "@@ END A_Y_neg.0.18.6000.1.00000/rise"
destroy all
alter @va[pulse] = [ 1.2 0 0 3.1e-11 3.1e-11 1 2 ]
alter @vb[pulse] = [ 0 0 0 1n 1n 1n 1 ]
tran 1.66667e-12 3.03333e-10 0 1.66667e-12
echo "@@ BEGIN A_Y_neg.0.18.6000.1.00000/fall o2 d2 t2 m2 n2 c2 k2 e2 v2"
meas tran o2 find v(y) at=0
meas tran d2 trig v(a) val=0.6 td=0 fall=1 targ v(y) val=0.6 td=0 rise=1
meas tran t2 trig v(y) val=0.24 td=0 rise=1 targ v(y) val=0.96 td=0 rise=1
meas tran m2 when v(y)=0.6 td=0 rise=1
meas tran n2 when v(y)=0.6 td=0 rise=LAST
meas tran c2 when v(y)=0.96 td=0 rise=1
meas tran k2 when v(y)=0.96 td=0 rise=LAST
meas tran e2 when v(y)=1.188 td=0 rise=1
meas tran v2 find v(y) at=3e-10
echo "@@ END A_Y_neg.0.18.6000.1.00000/fall"
destroy all

* B_Y_neg.0.200.0000.20.00000
alter cload_y 2e-14
alter @va[pulse] = [ 0 0 0 1n 1n 1n 1 ]
alter @vb[pulse] = [ 0 1.2 0 3.33333e-10 3.33333e-10 1 2 ]
tran 3.33333e-12 6.06667e-10 0 3.33333e-12
echo "@@ BEGIN B_Y_neg.0.200.0000.20.00000/rise o1 d1 t1 m1 n1 c1 k1"
meas tran o1 find v(y) at=0
meas tran d1 trig v(b) val=0.6 td=0 rise=1 targ v(y) val=0.6 td=0 fall=1
meas tran t1 trig v(y) val=0.96 td=0 fall=1 targ v(y) val=0.24 td=0 fall=1
meas tran m1 when v(y)=0.6 td=0 fall=1
meas tran n1 when v(y)=0.6 td=0 fall=LAST
meas tran c1 when v(y)=0.24 td=0 fall=1
meas tran k1 when v(y)=0.24 td=0 fall=LAST
echo "@@ END B_Y_neg.0.200.0000.20.00000/rise"
destroy all
alter @va[pulse] = [ 0 0 0 1n 1n 1n 1 ]
alter @vb[pulse] = [ 1.2 0 0 3.33333e-10 3.33333e-10 1 2 ]
tran 4.16667e-12 5.08333e-10 0 4.16667e-12
echo "@@ BEGIN B_Y_neg.0.200.0000.20.00000/fall o2 d2 t2 m2 n2 c2 k2"
meas tran o2 find v(y) at=0
meas tran d2 trig v(b) val=0.6 td=0 fall=1 targ v(y) val=0.6 td=0 rise=1
meas tran t2 trig v(y) val=0.24 td=0 rise=1 targ v(y) val=0.96 td=0 rise=1
meas tran m2 when v(y)=0.6 td=0 rise=1
meas tran n2 when v(y)=0.6 td=0 rise=LAST
meas tran c2 when v(y)=0.96 td=0 rise=1
meas tran k2 when v(y)=0.96 td=0 rise=LAST
echo "@@ END B_Y_neg.0.200.0000.20.00000/fall"
destroy all
.endc
.end
