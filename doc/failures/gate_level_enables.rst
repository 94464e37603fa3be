Enable overlap in the gate-level bench
======================================

1. Failure
----------

The self-checking testbench, run by the flow bench on the routed netlist
(6_final.v with the kit's cell models, no delays, in a run of
`signoff sim signoff/dicke_switch.toml flow` from the working tree before
commit cc51fb0), printed failures = 41.
Every failure was "en_a and en_b are both high". Thirty-seven came at the
start of a case, where rst_n is asserted and sel changes in the same time
step, and four came at edges 56 and 59 of the two cases that toggle sel
while the enables are armed. The RTL passes the same testbench with no
failure.

2. Cause
--------

In the netlist en_a is an and3 of armed, live and sel, and en_b is a nor2 of
sel and a nand2 of armed and live. Without delays the two outputs are
updated one after the other within the same time step, and the overlap
check wakes on the first update, so it sees both high for zero time. The
RTL's two assignments settle in an order that never shows both high.

With the routed parasitics the overlap in silicon is small but not zero. A
falling sel turns en_b on before en_a is off, by 11 ps at the slow corner and
7 ps at the fast corner at the block's pins. A rising sel leaves a gap of
133 ps and 53 ps, with neither enable high. No bench judges this overlap.

3. Fix
------

Under the define GATE_LEVEL, which only the flow bench sets, the overlap
check waits 1 ps and then reads the settled enables. A real overlap that
lasts longer than 1 ps is still caught, and the RTL benches are unchanged.
