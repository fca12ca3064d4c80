# Icarus and the six delays of a three-state path

We measured which of the six delays of a TE_B to Z path Icarus Verilog applies, from a `specify`
block and from SDF, at min, typ and max. The model stands for sg13g2_ebufn_4 (Z = A while TE_B is
low, Z floats while TE_B is high). Every written delay is made up. Every observed delay comes from
Icarus Verilog 13.0 (stable) (v13_0), `iverilog -gspecify` and `vvp`.

| File | Made by | Holds |
|------|---------|-------|
| ebufn_bufif0.v | written as text, made-up triples | module sg13g2_ebufn_4 on a `bufif0` primitive, `(A => Z)` with rise and fall, `(TE_B => Z)` with six triples |
| ebufn_assign.v | written as text | the same module and triples on `assign Z = TE_B ? 1'bz : A` |
| bench.v | written as text | instance u0, drives every transition of Z and prints each delay; `+sdf=FILE` annotates FILE first |
| six.sdf | written as text, made-up triples | `(IOPATH A Z (rise) (fall))` and `(IOPATH TE_B Z` with six triples `)` |
| two.sdf | written as text, made-up triples | six.sdf with a two-triple TE_B IOPATH |
| edge.sdf | written as text, made-up triples | six.sdf with `(negedge TE_B)` and `(posedge TE_B)` IOPATHs of two triples each |

## Values

Each delay has three digits in ps. The first digit is the corner (1 min, 2 typ, 3 max), the second
the place it was written and the third its position in its list. So an observed delay names the
entry Icarus used.

| second digit | written in |
|---|---|
| 1 | the models, TE_B path (01, 10, 0z, z1, 1z, z0 are 1 to 6) |
| 8 | the models, A path (rise 1, fall 2) |
| 4 | six.sdf, TE_B |
| 9 | six.sdf, two.sdf and edge.sdf, A |
| 5 | two.sdf, TE_B |
| 7 | edge.sdf, TE_B |

## Commands

From this folder, for each model and each of min, typ and max:

    iverilog -gspecify -Tmin -o bufif0.min.vvp bench.v ebufn_bufif0.v
    vvp -n bufif0.min.vvp
    vvp -n bufif0.min.vvp +sdf=six.sdf
    vvp -n bufif0.min.vvp +sdf=two.sdf
    vvp -n bufif0.min.vvp +sdf=edge.sdf

The bench prints one line per change of Z: the step, the delay in ps from the step's edge and the
new value of Z. `init` is the settling at time 0 and `setup` brings A to the level the next step
needs. Neither is compared.

## Six triples

Both models gave the same delays in all twelve runs (two models, three corners, with and without
six.sdf). No run wrote to stderr and every run ended with status 0.

| Z | driven by | model entry (ns) | observed min / typ / max (ps) | six.sdf entry (ns) | observed min / typ / max (ps) |
|---|---|---|---|---|---|
| 0 to 1 | TE_B event, A rises in the same step | TE_B 01, 0.111:0.211:0.311 | 111 / 211 / 311 | 0.141:0.241:0.341 | 141 / 241 / 341 |
| 1 to 0 | TE_B event, A falls in the same step | TE_B 10, 0.112:0.212:0.312 | 112 / 212 / 312 | 0.142:0.242:0.342 | 142 / 242 / 342 |
| 0 to z | A low, TE_B rises | TE_B 0z, 0.113:0.213:0.313 | 113 / 213 / 313 | 0.143:0.243:0.343 | 143 / 243 / 343 |
| z to 1 | A high, TE_B falls | TE_B z1, 0.114:0.214:0.314 | 114 / 214 / 314 | 0.144:0.244:0.344 | 144 / 244 / 344 |
| 1 to z | A high, TE_B rises | TE_B 1z, 0.115:0.215:0.315 | 115 / 215 / 315 | 0.145:0.245:0.345 | 145 / 245 / 345 |
| z to 0 | A low, TE_B falls | TE_B z0, 0.116:0.216:0.316 | 116 / 216 / 316 | 0.146:0.246:0.346 | 146 / 246 / 346 |
| 0 to 1 | A rises, TE_B low | A rise, 0.181:0.281:0.381 | 181 / 281 / 381 | 0.191:0.291:0.391 | 191 / 291 / 391 |
| 1 to 0 | A falls, TE_B low | A fall, 0.182:0.282:0.382 | 182 / 282 / 382 | 0.192:0.292:0.392 | 192 / 292 / 392 |

- Icarus applies all six entries, from `specify` and from SDF, at each corner, with either model.
- A buffer's Z goes 0 to 1 or 1 to 0 only when A switches, so TE_B's 01 and 10 show only when TE_B
  has an event in the same time step. Icarus then takes, entry by entry, the smallest delay of the
  paths with events in that step. The bench gives TE_B an event without a change of level by
  letting go of a strong driver over a pull driver, and switches A one delta later. The TE_B
  entries are written smaller than A's, so the rows show them.
- In a scratch run with A's model entries made smaller (0.101:0.201:0.301, 0.102:0.202:0.302),
  steps 01 and 10 read 201 and 202 ps at typ on the bufif0 model. So the smaller entry wins, not
  the TE_B path.
- With the strong driver released and A switched in the same delta, the assign model still read
  111 / 211 / 311 and 112 / 212 / 312, but the bufif0 model read A's 181 / 281 / 381 and
  182 / 282 / 382. The primitive passed A on before TE_B's event counted. Hence the `#0` in the bench.

## Other IOPATH forms

two.sdf and edge.sdf ran on both models at all three corners, with `-sdf-warn` after the vvp file.
The other rows ran from a scratch copy of six.sdf with its TE_B line replaced. Delays are at typ in
the order 01, 10, 0z, z1, 1z, z0. min and max followed the same pattern where they were run.

| TE_B entry | corners and models run | observed at typ (ps) | what Icarus did | message |
|---|---|---|---|---|
| two.sdf, `(r) (f)` | all | 251 252 251 251 252 252 | 01, 0z and z1 take r, 10, 1z and z0 take f, as IEEE 1364 | none |
| three triples `(r) (f) (t)` | all | 261 262 263 261 263 262 | 0z and 1z take t, as IEEE 1364 | none |
| one triple | typ, bufif0 | 251 for all six | every entry takes it | none |
| twelve triples, the first six as six.sdf | typ, bufif0 | 241 242 243 244 245 246 | the first six apply | none |
| six, 01 and 10 written `()` | all | 211 212 243 244 245 246 | an empty entry keeps the model's | none |
| edge.sdf, `(negedge TE_B)` and `(posedge TE_B)` | all | 211 212 213 214 215 216 | ignored, the model's six stay; the A IOPATH applies | `SDF ERROR: edge.sdf:14: Unable to match ModPath negedge TE_B -> Z in three_state_bench.u0`, the same for posedge on line 15 |
| six, edge-qualified `(negedge TE_B)` | typ, bufif0 | 211 212 213 214 215 216 | ignored as above | the same SDF ERROR |
| `(COND A (IOPATH TE_B Z` six `))` | all | 211 212 213 214 215 216 | ignored | none by default; `SDF WARNING: FILE:LINE: COND not supported.` with `-sdf-warn` |
| four, five, seven or eleven triples | typ, bufif0 | none | vvp stops with a segmentation fault, status 139, before printing anything | none |

- The SDF ERROR and WARNING lines go to stdout, and vvp ends with status 0 after them.
- Against a `(TE_B => Z)` path, only an IOPATH without an edge is matched. An edge-qualified one
  would need an edge-sensitive path in the model.

## Case of the gates

The measurement above set how we write a three-state path. The files below are a hand-made case
that goes through our writers and gates. `python -m vaspread.checks.sdf three-state` writes its
model and SDF into build/three_state_case/ and checks them, and `python -m vaspread.checks.icarus
--case build/three_state_case --three-state` simulates them. tests/test_icarus.py, test_sdf.py and
test_verilog.py use it too. No number here comes from a simulation or from the kit.

| File | Made by | Holds |
|------|---------|-------|
| make_case.py | written as text | the generator of the two JSON files below |
| case/reduced/case_ebufn_1.json | make_case.py, made-up numbers | a reduced result: Z = A, three_state TE_B, arcs A_Z_pos (state TE_B low), TE_B_Z_enable and TE_B_Z_disable (states A low and A high, one edge each) |
| case/nominal/case_ebufn_1.json | make_case.py | `sigma_axes`, the 5-point LVF axes, and `generated_by`; the design point is their index 2 (0.2 ns, 0.02 pF) |
| case/design.v | written as text | top three_state_design: u0 drives port z and the data input of u1, each with its own enable |
| make_liberty.py | written as text | the generator of case/case.lib, through our Liberty writer |
| case/case.lib | make_liberty.py, from case/reduced | library vaspread_case_three_state with case_ebufn_1, for OpenSTA |

- Nominal delay of each table: base + 0.12 s + 1.6 c + 0.5 s c + 0.02 sqrt(s), in ns for slew s in
  ns and load c in pF. The bases are 30 and 34 ps (A to Z rise and fall), 37 and 40 ps (enable,
  z to 1 and z to 0) and 75 and 78 ps (disable, 0 to z and 1 to z). Sample mean 1.01 times nominal,
  sigma 4% of nominal plus 0.5 ps. Transitions are 0.02 + 0.25 s + 1.5 c ns plus a few ps that
  differ between states. Z has 3.4 fF with its driver off (3.2 fF rise, 3.6 fF fall).
- At the design point the six triples of the TE_B path are distinct, and their 18 values lie 3 ps
  or more apart:

  | entry | from | min:typ:max (ns) |
  |---|---|---|
  | 01 | A to Z, cell_rise | 0.085:0.097:0.111 |
  | 10 | A to Z, cell_fall | 0.088:0.101:0.116 |
  | 0z | disable, state A low (rise) | 0.125:0.142:0.162 |
  | z1 | enable, state A high (rise) | 0.091:0.104:0.119 |
  | 1z | disable, state A high (fall) | 0.128:0.145:0.165 |
  | z0 | enable, state A low (fall) | 0.094:0.107:0.122 |

- OpenSTA reads case.lib, the netlist and both SDF files (the design-point one and the instance
  one at each instance's slew and load). Every entry's min and max must equal the delay OpenSTA
  annotates from it, except 01 and 10 of the TE_B path. OpenSTA 3.1 has no TE_B to Z arc between
  driven levels, so it reads neither; the gate notes them and the Icarus gate applies them.
- Remake the JSON files with `python tests/cases/icarus_three_state/make_case.py` and then case.lib
  with `python tests/cases/icarus_three_state/make_liberty.py` when the reduced format changes.

### Formats

The model writes the three-state output as a continuous assignment and the TE_B path with six
triples, in the order of IEEE 1364:

    assign Z = TE_B ? 1'bz : A;
    specify
      (A => Z) = (RISE, FALL);
      (TE_B => Z) = (01, 10, 0z, z1, 1z, z0);
    endspecify

The SDF holds the same six triples in the same order, `(IOPATH TE_B Z (01) (10) (0z) (z1) (1z)
(z0))`, with no edge on TE_B.
