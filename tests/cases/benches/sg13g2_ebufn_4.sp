* sg13g2_ebufn_4 at one slew and load, every arc and state written out apart from our templates

.lib cornerMOSlv.lib mos_tt
.temp 25
.option noinit
.include @NETLIST@

vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 0 1 0)
vte te_b 0 pwl(0 0 1 0)
x1 z a te_b vdd vss sg13g2_ebufn_4
cl z 0 @LOAD@
* Enable runs: a 10 kOhm resistor to the rail opposite the driven level, through a switch that opens
* before TE_B moves.
vctl ctl 0 pwl(0 1 30p 1 40p 0 1 0)
vrail rail 0 0
s1 z rail ctl 0 opener
.model opener sw vt=0.5 vh=0.01 ron=10k roff=1e15
* Disable runs: the output held by a source 0.12 V short of its driven rail, whose current is the driver's;
* the delay runs to its first crossing of 10 % of the held current after TE_B starts, the transition
* from 80 % to 20 %.
vhold hold 0 0
rh z hold 1e15

.control
set num_threads=1
* The related ramp runs 0 to 100 % in @RAMP@ s from 100 ps, so its 20 % to 80 % time is the slew.

* A to Z with TE_B low
alter @vte[pwl] = [ 0 0 1 0 ]
alter @vctl[pwl] = [ 0 0 1 0 ]
alter @va[pwl] = [ 0 0 100p 0 @EDGE_END@ 1.2 1 1.2 ]
tran 0.25p 3n
echo "@@ BEGIN A_Z_pos.0/rise cell_rise rise_transition"
meas tran cell_rise trig v(a) val=0.6 rise=1 targ v(z) val=0.6 rise=1
meas tran rise_transition trig v(z) val=0.24 rise=1 targ v(z) val=0.96 rise=1
echo "@@ END A_Z_pos.0/rise"
destroy all
alter @va[pwl] = [ 0 1.2 100p 1.2 @EDGE_END@ 0 1 0 ]
tran 0.25p 3n
echo "@@ BEGIN A_Z_pos.0/fall cell_fall fall_transition"
meas tran cell_fall trig v(a) val=0.6 fall=1 targ v(z) val=0.6 fall=1
meas tran fall_transition trig v(z) val=0.96 fall=1 targ v(z) val=0.24 fall=1
echo "@@ END A_Z_pos.0/fall"
destroy all

* Enable with A high: Z from the low rail up to A (TE_B_Z_enable, state 1)
alter @va[pwl] = [ 0 1.2 1 1.2 ]
alter vrail dc = 0
alter @vctl[pwl] = [ 0 1 30p 1 40p 0 1 0 ]
alter @vte[pwl] = [ 0 1.2 100p 1.2 @EDGE_END@ 0 1 0 ]
tran 0.25p 3n
echo "@@ BEGIN TE_B_Z_enable.1/fall cell_rise rise_transition"
meas tran cell_rise trig v(te_b) val=0.6 fall=1 targ v(z) val=0.6 rise=1
meas tran rise_transition trig v(z) val=0.24 rise=1 targ v(z) val=0.96 rise=1
echo "@@ END TE_B_Z_enable.1/fall"
destroy all

* Enable with A low: Z from the high rail down to A (TE_B_Z_enable, state 0)
alter @va[pwl] = [ 0 0 1 0 ]
alter vrail dc = 1.2
tran 0.25p 3n
echo "@@ BEGIN TE_B_Z_enable.0/fall cell_fall fall_transition"
meas tran cell_fall trig v(te_b) val=0.6 fall=1 targ v(z) val=0.6 fall=1
meas tran fall_transition trig v(z) val=0.96 fall=1 targ v(z) val=0.24 fall=1
echo "@@ END TE_B_Z_enable.0/fall"
destroy all

* Disable with A low: Z held at 0.12 V, 0 to z is Liberty's rise (TE_B_Z_disable, state 0)
alter @vctl[pwl] = [ 0 0 1 0 ]
alter rh = 1e-3
alter vhold dc = 0.12
alter @vte[pwl] = [ 0 0 100p 0 @EDGE_END@ 1.2 1 1.2 ]
tran 0.1p 2n
meas tran held find i(vhold) at=90p
let limit = 0.1*held
let upper = 0.8*held
let lower = 0.2*held
echo "@@ BEGIN TE_B_Z_disable.0/rise cell_rise rise_transition"
meas tran cell_rise trig v(te_b) val=0.6 rise=1 targ i(vhold) val=$&limit td=100p cross=1
meas tran rise_transition trig i(vhold) val=$&upper td=100p cross=1 targ i(vhold) val=$&lower td=100p cross=1
echo "@@ END TE_B_Z_disable.0/rise"
destroy all

* Disable with A high: Z held at 1.08 V, 1 to z is Liberty's fall (TE_B_Z_disable, state 1)
alter @va[pwl] = [ 0 1.2 1 1.2 ]
alter vhold dc = 1.08
tran 0.1p 2n
meas tran held find i(vhold) at=90p
let limit = 0.1*held
let upper = 0.8*held
let lower = 0.2*held
echo "@@ BEGIN TE_B_Z_disable.1/rise cell_fall fall_transition"
meas tran cell_fall trig v(te_b) val=0.6 rise=1 targ i(vhold) val=$&limit td=100p cross=1
meas tran fall_transition trig i(vhold) val=$&upper td=100p cross=1 targ i(vhold) val=$&lower td=100p cross=1
echo "@@ END TE_B_Z_disable.1/rise"
destroy all
.endc
.end
