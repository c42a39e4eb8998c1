# Trim delay

The trim delay has three inverting stages of 1, 2 and 4 units and one output inverter. Each stage
drives two matched inverters, one bare (bypass) and one loaded with whole units (delayed), and a
transmission-gate mux picks one of them under its TRIM bit. A unit is the gate of a dummy inverter
of width `unit_w`, so you change the unit step by changing that one parameter in
cells/trim_delay.sp. All figures below come from the trim_steps bench on the schematic at
ss_1p08V_m40C.

## Code 1 faster than code 0

The first cut drove the NMOS of the bypass pass gate from a weak local inverter of TRIM, while the
NMOS of the delayed pass gate took the TRIM pin directly. The falling edge through the pass gate
coupled into the weak gate node and pulled it down, so the bypass path was slower than the loaded
one and code 1 came out 27 ps faster than code 0. Both phases of each bit now come from matched
local inverters (TRIMB and TRIMT), so the kick is the same on both paths and the steps are
monotonic.

## Uneven steps between stages

The middle stage sees a rising edge on its loaded node when IN rises, and its PMOS charged a unit
about 35% slower than the NMOS of the outer stages discharged one. Its two inverters now have
0.8 um PMOS against 0.6 um in the outer stages. The steps are now 19 to 31 ps, and the larger
steps fall where a stage with more units is switched in.

## Slow code 0

With three gates a stage (a shared inverter ahead of the two matched inverters), code 0 took
904 ps. Each stage is now a single inverting level plus the mux, and the polarity is restored by
the output inverter. Code 0 now takes 573 ps. This delay sits in the replica path, so it is
part of what the replica must match at code 0.
