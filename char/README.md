# char/: characterisation methods

`char.py` runs one ngspice deck for each combinational cell at each corner, on the R+C
extraction (`$(B)/<cell>/<lib>__<cell>_rc.spice`). `liberty.py` writes the Liberty file
from the results (`char.json`). `verilog.py` takes its specify delays from the tt Liberty.
The models come from `libs.tech/combined/sky130.lib.spice`, with `set num_threads=1`
and `.option method=gear`.

## Tables

7 x 7 tables. index_1 is the input transition: the 20-80 % time of a ramp whose
0-100 % time is index_1/0.6, from 0.01 to 1.5 ns. index_2 is the output load, from
0.5 fF to the cell's `maxload`, both on a geometric scale. One transient per table
point has one input rise and one input fall. The side inputs are held at the first
assignment that sensitises the arc.

| figure | definition |
|---|---|
| cell_rise / cell_fall | 50 % of the input to 50 % of the output |
| rise_transition / fall_transition | 20 % to 80 % of the output |
| rise_power / fall_power | internal energy of the edge (below) |

## Internal power: VPWR and VPB

Internal energy of an output edge = Vdd x (charge from VPWR + charge from VPB) over the
edge's window, minus C_load x Vdd^2 / 2. This is the kit's convention: the energy
stored in the load and later dumped is not internal, so a falling output gives about
-C_load x Vdd^2 / 2.

VPB (the N-well bias) is counted. In use it is tied to VPWR, so every coulomb it
draws comes from the same supply. It carries the charge of the p+ drain / N-well
junctions. For inv_1 at tt, that is +0.90 fJ on every falling output and -0.89 fJ on
every rising one, for any input transition and load. At ss it is ±0.57 fJ. With the
smallest load this is a large part of the internal energy (inv_1 tt fall_power[2][0]
is -1.8 fJ). Over a full cycle it nets to about zero. Without it, each edge's figure
would be wrong by that much, even though the cycle total would be right. VGND and VNB
sit at 0 V and draw no energy.

## Input pin capacitance: delay-equivalent, charge to threshold

A static timer uses the pin capacitance for one job: it is the load on the driving
cell's delay and transition tables. That timing is measured to 50 % (transition
20-80 %). So the pin capacitance is the plain capacitor that the driver brings to 50 %
in the same time as it brings the pin there (the delay-equivalent capacitance).

`char.py` measures it by the charge to the threshold. At table point
[N_MID][N_MID] of the pin's first arc (input ramp index_1[3], 0.12 ns; loads
index_2[3]; side inputs sensitising the arc), it takes the charge drawn from the input
source between the start of the edge and the input's 50 % crossing, and divides it by
Vdd/2:

    rise_capacitance = Q(input 0 -> Vdd/2) / (Vdd/2)    on the input's rising edge
    fall_capacitance = Q(input Vdd -> Vdd/2) / (Vdd/2)  on its falling edge
    capacitance      = (rise_capacitance + fall_capacitance) / 2   (as the kit)

It costs nothing extra: it is two more `meas` in a transient that runs anyway.

Why not the whole edge's charge / Vdd, which `char.py` used before? That also counts
the Miller charge that flows after the pin has crossed 50 %, when the output swings
through the gate-drain overlap. That charge does not delay the driver's 50 %. It is
also the same for both edges, so rise equals fall. On inv_1 at tt it gave 3.01 fF for
both edges. An inverter-driven bench gives 2.3-2.7 fF, with rise about 11 % above fall
(the kit's inv_1 has 2.39/2.21 fF).

Check of the method (tests/33_sim_pins.py): a kit inverter drives the pin. The same
inverter drives a ladder of plain capacitors, and the bench takes the capacitor with the
same 50 %-to-50 % driver delay. Across all eight logic cells and both corners, this
matches the Liberty values within 4 % (inv_1, tt: 2.72/2.46 fF on the bench against
2.78/2.51 fF in the Liberty).

The result depends on how fast the pin moves. The Miller charge that arrives before 50 %
grows as the edge slows. On a small pin (inv_1) this is within ±3 % over any sensible
driver. On a large pin it is ±10 %: inv_8's fall capacitance is 12.2 fF behind an hd
inv_8, 13.6 fF behind an hd inv_1, and 14.1 fF with the 0.12 ns ramp. The Liberty value
belongs to the middle input transition, index_1[3]. The test therefore sizes its driver
so that the pin moves at about that rate.

## Leakage

Leakage of each input state = Vdd x (I(VPWR) + I(VPB)), from an operating point run with
gmin = 1e-21 S. ngspice's default of 1e-12 S across every junction draws about 1 pA at
Vdd, as much as the leakage itself. With it, inv_1's !A state read 3.4 pW instead of
0.2 pW (the kit's inv_1: 0.2 pW). `cell_leakage_power` is the mean of the states.

An operating point resolves the supply current on these extractions to about 1e-14 W,
because of the milliohm rail resistors. States below that are noise: at ss,
the !A states of inv_1/2/4 are ~1e-16 W. inv_8's is 5e-14 W ± 1e-14 W.
