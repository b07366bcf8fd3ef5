# Divider: modulus flip-flop stage 1 too weak to recharge (drill_tspc23)

Seen in: a single-code run of the divider (N = 17) at ss_hot, 1.6 GHz, with the new cell logic and its
first sizes (a design run, not kept): the output period was 18 input periods.

Cause: after q1 rises, node xb of the modulus flip-flop must recharge through two pmos in series (qab and
the ci clock device) in the low phase of ci that follows, and qab itself comes one inverter after q1.
With 1.0 um pmos and a 0.42/0.84 um qab inverter, xb reached only 0.96 V by the next edge; the flip-flop
read it as a 1, mo stayed high for two periods and the first cell swallowed twice.

Fix: flop B stage 1 pmos 2.0 um (logic and clock device), qab inverter 0.84/1.68 um. At ss_hot the
divider then works for every N up to 1.9 GHz (`benches/unit/drill_div_tb.sp`, ss_hot).
