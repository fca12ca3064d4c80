* vaspread reference deck: inverter chain into a four-high nmos stack, mos_tt_mismatch, seed 900001

.lib cornerMOSlv.lib mos_tt_mismatch
.temp 25
.option noinit

* CELLS
.subckt inverter out in vdd vss
xn out in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends

.subckt stack out a b c d vdd vss
xn0 out a n1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
xn1 n1 b n2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
xn2 n2 c n3 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
xn3 n3 d vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
xp0 out a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xp1 out b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xp2 out c vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xp3 out d vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
.ends

* BENCH
vvdd vdd 0 1.2
vin in 0 pulse(0 1.2 50p 100p 100p 0.5n 1.8n)
vside side 0 1.2
x1 c1 in vdd 0 inverter
x2 c2 c1 vdd 0 inverter
x3 c3 c2 vdd 0 inverter
x4 c4 c3 vdd 0 inverter
x5 c5 c4 vdd 0 inverter
x6 c6 c5 vdd 0 inverter
x7 c7 c6 vdd 0 inverter
x8 c8 c7 vdd 0 inverter
xs y c8 side side side vdd 0 stack
cchain c8 0 2f
cload y 0 5f

.control
set num_threads=1
setseed 900001
reset

* RUN 1
alter cload 2f
alter @vin[pulse] = [ 0 1.2 50p 30p 30p 0.5n 1.8n ]
tran 2p 1.8n 0 2p
echo "@@ BEGIN run1 chain_rise stack_fall stack_rise"
meas tran chain_rise trig v(in) val=0.6 rise=1 targ v(c8) val=0.6 rise=1
meas tran stack_fall trig v(in) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran stack_rise trig v(in) val=0.6 fall=1 targ v(y) val=0.6 rise=1
echo "@@ END run1"
destroy all

* RUN 2
alter cload 2f
alter @vin[pulse] = [ 0 1.2 50p 300p 300p 0.5n 1.8n ]
tran 2p 1.8n 0 2p
echo "@@ BEGIN run2 chain_rise stack_fall stack_rise"
meas tran chain_rise trig v(in) val=0.6 rise=1 targ v(c8) val=0.6 rise=1
meas tran stack_fall trig v(in) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran stack_rise trig v(in) val=0.6 fall=1 targ v(y) val=0.6 rise=1
echo "@@ END run2"
destroy all

* RUN 3
alter cload 10f
alter @vin[pulse] = [ 0 1.2 50p 30p 30p 0.5n 1.8n ]
tran 2p 1.8n 0 2p
echo "@@ BEGIN run3 chain_rise stack_fall stack_rise"
meas tran chain_rise trig v(in) val=0.6 rise=1 targ v(c8) val=0.6 rise=1
meas tran stack_fall trig v(in) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran stack_rise trig v(in) val=0.6 fall=1 targ v(y) val=0.6 rise=1
echo "@@ END run3"
destroy all

* RUN 4
alter cload 10f
alter @vin[pulse] = [ 0 1.2 50p 300p 300p 0.5n 1.8n ]
tran 2p 1.8n 0 2p
echo "@@ BEGIN run4 chain_rise stack_fall stack_rise"
meas tran chain_rise trig v(in) val=0.6 rise=1 targ v(c8) val=0.6 rise=1
meas tran stack_fall trig v(in) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran stack_rise trig v(in) val=0.6 fall=1 targ v(y) val=0.6 rise=1
echo "@@ END run4"
destroy all

* RUN 5
alter cload 30f
alter @vin[pulse] = [ 0 1.2 50p 30p 30p 0.5n 1.8n ]
tran 2p 1.8n 0 2p
echo "@@ BEGIN run5 chain_rise stack_fall stack_rise"
meas tran chain_rise trig v(in) val=0.6 rise=1 targ v(c8) val=0.6 rise=1
meas tran stack_fall trig v(in) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran stack_rise trig v(in) val=0.6 fall=1 targ v(y) val=0.6 rise=1
echo "@@ END run5"
destroy all

* RUN 6
alter cload 30f
alter @vin[pulse] = [ 0 1.2 50p 300p 300p 0.5n 1.8n ]
tran 2p 1.8n 0 2p
echo "@@ BEGIN run6 chain_rise stack_fall stack_rise"
meas tran chain_rise trig v(in) val=0.6 rise=1 targ v(c8) val=0.6 rise=1
meas tran stack_fall trig v(in) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran stack_rise trig v(in) val=0.6 fall=1 targ v(y) val=0.6 rise=1
echo "@@ END run6"
destroy all
.endc
.end
