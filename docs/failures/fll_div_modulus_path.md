# Divider: modulus path one input period long (drill_tspc23)

Seen in: the unit bench of the divider (`benches/unit/drill_div_tb.sp`) at ss_hot, first cell design
(a run not kept): every odd N divided by N + 2 at 1.6 GHz (8 failing windows),
while 1.2 GHz and 0.5 GHz were right.

Cause: the first cell design (q1+ = NOR(q1, p mo), mo+ = mi AND q1) sampled mi on the ck edge right after
the co edge that clocks the next cell. The loop co -> next cell's modulus flip-flop -> mo -> this cell's
stage 1 had one input period (0.625 ns at 1.6 GHz) for about seven stage delays (0.6 ns at ss 1.71 V
105 C); the first cell caught its modulus input half-way and swallowed in the wrong cycles.

Fix: new cell logic, q1+ = NOT q1 OR (p AND mo), mo+ = mi AND NOT q1. mi now matters only on edges with
q1 = 0, at least two input periods after the next cell was clocked; the swallow holds q1 high for one
more period instead of low. A logic model of the chain gives N = 16 + nsel for all codes from all 256
start states. The cell now divides correctly at 1.6 GHz at ss_hot (`benches/unit/drill_div_tb.sp`, ss_hot).
