# sky130_ufsar_rh__bcdmr_1: BCDMR D flip-flop

Positive-edge D flip-flop, pins D, CLK, Q, VPWR, VGND, VPB, VNB. It is hardened against
single-event upsets by two redundant latch pairs, C-elements and keepers. The schematic
(`bcdmr_1.sch`, 68 transistors) is the source of truth. Our reading of the references
(../shared/references/, see INDEX.md) is below. It is confirmed by our own simulation
(tests/36, tests/37), not taken on trust.

| component | what | nets |
|---|---|---|
| CK1, CK2 | clock inverters: cn = !CLK, cp = !cn | cn, cp |
| DI | db = !D | db |
| ML0, ML1 | master latches of D and db, transparent while CLK = 0: transmission gate, inverter, clocked feedback inverter | m0a m0b (m0x m0y), m1a m1b (m1x m1y) |
| CM0, CM1 | C-elements on the like-valued master nodes: CM0(m0a, m1b) -> km0, CM1(m0b, m1a) -> km1 | km0, km1 (c0n c0p c1n c1p) |
| KM | keeper between km0 and km1 (two inverters) | km0, km1 |
| SL0, SL1 | slave latches, transparent while CLK = 1. Their input is a clocked inverter (s0a = !km0, s1a = !km1), so the keeper nets drive gates only. Then an inverter and a clocked feedback inverter. | s0a s0b (s0w s0x s0y s0z), s1a s1b (...) |
| CS0, CS1 | C-elements CS0(s0a, s1b) -> ks0, CS1(s0b, s1a) -> ks1 | ks0, ks1 (d0n d0p d1n d1p) |
| KS | keeper between ks0 and ks1 | ks0, ks1 |
| QB | Q = !ks0 | Q |

With D = 1: m0a = m1b = 1 and km0 = 0. Likewise km1 = 1, s0a = 1, s1a = 0, ks0 = 0,
ks1 = 1, Q = 1. The two latches of a pair hold opposite values.

A strike on one latch puts its two C-elements into the high-impedance state, because
their inputs now disagree. The keeper then holds the value. A strike on a C-element
output reaches only one slave latch, because the other C-element drives the keeper's
other side.

## Sizing (1.8 V; checked at tt_025C_1v80 and ss_n40C_1v60)

| devices | N W/L (um) | P W/L (um, hvt) | why |
|---|---|---|---|
| latches (master TG or slave clocked inverter, inverter, clocked feedback) | 0.42/0.15 | 0.42/0.15 (inverter P 0.64) | smallest devices. The clocked feedback is off while the input stage writes, so there is no write fight. |
| C-elements | 0.84/0.15 (2 in series) | 1.50/0.15 (2 in series) | must overpower the keeper inverter on the other side of a struck keeper node |
| keepers | 0.42/1.0 | 0.42/1.0 | weak: each keeper inverter loses to the C-element that drives its output |
| clock, D inverters | 0.42/0.15 | 0.64/0.15 | |
| QB | 0.65/0.15 | 1.00/0.15 | |

Why the C-element must beat the keeper, and how this was measured. We ran a
schematic-level sweep with 1 pC strikes (5/50 ps double exponential), on every storage
node, in both polarities, at 11 times over the period, for D = 0 and D = 1. Charge
driven into km0 pushes km0 far past the rail. The keeper inverter that km0 drives then
pulls km1 down against CM1. If km1 crosses half Vdd while the slave latches close (the
falling CLK edge), both slave latches take the wrong value, and Q flips.

- C-elements 0.65/1.0 with a minimum-length keeper: 3 of 528 strikes flipped Q at tt.
- A longer keeper at the same C-element size does not help. The larger keeper gate
  couples the strike into the other node.
- C-elements 0.84/1.5 with 0.42/1.0 keepers flip nothing at tt or ss.

Not every keeper length can be simulated at ss. The ss hvt PMOS model refuses
W 0.42 / L 0.5 and W 0.42 / L 0.6 (BSIM parameter check), so the keepers use L = 1.0.

A strike on ks1 moves Q directly: Q is its inverter. At 1 pC, Q is wrong for up to
0.52 ns at ss. That is a transient on the output node, not an upset. The SEU criterion
(tests/cases/seu.txt) therefore allows the output a stated transient time T_SET, and
then requires Q to hold its value.

## What the simulations found (tests/36, tests/37; reports beside this file)

Single-node strikes on the extraction (tests/cases/bcdmr_seu_report.md): no storage node flips Q. That
covers every node, 1 fC to 1 pC, both polarities, both data values, 10 strike times per
period, at tt and ss. The kit's reference flip-flop flips at 4.4–21 fC on the same bench.

Two-node strikes (critical_pairs.txt, 100 fC on each node, tt) confirm the papers'
critical pairs: ML0+ML1, SL0+SL1, and each latch with the keeper of its side. Three more
pairs turn up: KM+KS, KM+SL0 (Q=0) and KM+SL1 (Q=1).

The first version used transmission gates at the slave inputs, as the masters still do.
That was worse in two ways:
- The gate's diffusion joined the keeper node km0 to s0a, 0.15 µm apart.
- While a master was upset, a struck slave drove the weak keeper back through the gate.

That version had 14 critical pairs, among them ML+SL, KM+KM and KM+SL. The clocked
inverter removes both paths. Every critical pair is now at least 3.165 µm apart
(critical_distance.txt, tests/15).

Damage that the SEU bench cannot catch: removing a keeper inverter. A keeper only
matters while its C-elements hold, which is at most half a period, and the floating node
keeps its charge that long. tests/36 therefore damages a C-element instead: CS1 reduced
to an inverter of s0b.

Not yet met (tests/unmet.tsv): area, CLK->Q and energy against the kit (tests/38). The clock
inverters are minimum-size and drive 16 clocked gates over the 20 µm cell, so CLK->Q
is 1.1 ns after extraction, against 0.5 ns on the schematic. The routed block comes
later (its Liberty view is characterised on the extraction: char/README.md).
