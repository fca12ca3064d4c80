* sg13g2_xnor2_1 at one slew and load, every arc and state written out apart from our templates

.lib cornerMOSlv.lib mos_tt
.temp 25
.option noinit
.include @NETLIST@

vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 0 1 0)
vb b 0 pwl(0 0 1 0)
x1 y a b vdd vss sg13g2_xnor2_1
cl y 0 @LOAD@

.control
set num_threads=1
* The ramp runs 0 to 100 % in @RAMP@ s, so its 20 % to 80 % time is the slew; each run starts from its own
* operating point, the ramp begins at 100 ps and the output has 3 ns to settle.

* A rises with B high: Y rises (A_Y_pos, state 1)
alter @vb[pwl] = [ 0 1.2 1 1.2 ]
alter @va[pwl] = [ 0 0 100p 0 @EDGE_END@ 1.2 1 1.2 ]
tran 0.25p 3n
echo "@@ BEGIN A_Y_pos.1/rise cell_rise rise_transition"
meas tran cell_rise trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1
meas tran rise_transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
echo "@@ END A_Y_pos.1/rise"
destroy all

* A falls with B high: Y falls
alter @va[pwl] = [ 0 1.2 100p 1.2 @EDGE_END@ 0 1 0 ]
tran 0.25p 3n
echo "@@ BEGIN A_Y_pos.1/fall cell_fall fall_transition"
meas tran cell_fall trig v(a) val=0.6 fall=1 targ v(y) val=0.6 fall=1
meas tran fall_transition trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
echo "@@ END A_Y_pos.1/fall"
destroy all

* A rises with B low: Y falls (A_Y_neg, state 0)
alter @vb[pwl] = [ 0 0 1 0 ]
alter @va[pwl] = [ 0 0 100p 0 @EDGE_END@ 1.2 1 1.2 ]
tran 0.25p 3n
echo "@@ BEGIN A_Y_neg.0/rise cell_fall fall_transition"
meas tran cell_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran fall_transition trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
echo "@@ END A_Y_neg.0/rise"
destroy all

* A falls with B low: Y rises
alter @va[pwl] = [ 0 1.2 100p 1.2 @EDGE_END@ 0 1 0 ]
tran 0.25p 3n
echo "@@ BEGIN A_Y_neg.0/fall cell_rise rise_transition"
meas tran cell_rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran rise_transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
echo "@@ END A_Y_neg.0/fall"
destroy all

* B rises with A high: Y rises (B_Y_pos, state 1)
alter @va[pwl] = [ 0 1.2 1 1.2 ]
alter @vb[pwl] = [ 0 0 100p 0 @EDGE_END@ 1.2 1 1.2 ]
tran 0.25p 3n
echo "@@ BEGIN B_Y_pos.1/rise cell_rise rise_transition"
meas tran cell_rise trig v(b) val=0.6 rise=1 targ v(y) val=0.6 rise=1
meas tran rise_transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
echo "@@ END B_Y_pos.1/rise"
destroy all

* B falls with A high: Y falls
alter @vb[pwl] = [ 0 1.2 100p 1.2 @EDGE_END@ 0 1 0 ]
tran 0.25p 3n
echo "@@ BEGIN B_Y_pos.1/fall cell_fall fall_transition"
meas tran cell_fall trig v(b) val=0.6 fall=1 targ v(y) val=0.6 fall=1
meas tran fall_transition trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
echo "@@ END B_Y_pos.1/fall"
destroy all

* B rises with A low: Y falls (B_Y_neg, state 0)
alter @va[pwl] = [ 0 0 1 0 ]
alter @vb[pwl] = [ 0 0 100p 0 @EDGE_END@ 1.2 1 1.2 ]
tran 0.25p 3n
echo "@@ BEGIN B_Y_neg.0/rise cell_fall fall_transition"
meas tran cell_fall trig v(b) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran fall_transition trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
echo "@@ END B_Y_neg.0/rise"
destroy all

* B falls with A low: Y rises
alter @vb[pwl] = [ 0 1.2 100p 1.2 @EDGE_END@ 0 1 0 ]
tran 0.25p 3n
echo "@@ BEGIN B_Y_neg.0/fall cell_rise rise_transition"
meas tran cell_rise trig v(b) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran rise_transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
echo "@@ END B_Y_neg.0/fall"
destroy all
.endc
.end
