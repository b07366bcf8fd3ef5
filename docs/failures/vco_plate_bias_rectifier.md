# Oscillator: an off plate biased through a weak nfet rectifies, and the band's frequency creeps (drill_vco)

Seen in: the redesign of drill_vco's band bank (the off plates biased from a mid-rail level instead of a pfet
pull-up to vdd), bench tuning at ss_hot and ff_cold, schematic. With each slice's bias as an nfet_01v8
(0.42/0.15, gated by the bit) on the plate and a res_xhigh_po (0.35 x 16 um) from it to vtrip, the bands needed
two or three runs at ss -40 C ("periods ... differ by 0.3..1.6 %: not settled" at 0.9 V), and at ff -40 C band
15 failed its third run, which ends the bench.

Cause: with vtrip (0.70..0.78 V) on its source the regular nfet has a V_gs of about 1 V against a threshold of
about 0.9 V with body effect at ss -40 C: it conducts well only while the plate dips below vtrip. The plate's
mean is pumped up (1.24..1.33 V against vtrip 0.72 V in a design deck, not kept) and comes back down only
through the nfet's weak direction, over tens of ns, and while it pumps the off capacitor is partly on: the
ring's period moved by 2 % in 7 ns after a vctrl step.

Fix: a linear bias. The resistor on the plate (res_xhigh_po 0.35 x 24 um, one a node and bit) and an
nfet_01v8_lvt (0.42/0.15) from its far end to vbp: with the lvt device the switch stays in triode in both
directions, the plate's mean is vbp, and the off capacitor hangs on the node through R C (bit 0: 2.1 ns, far
above the period). vbp is a res_xhigh_po divider at about 0.55 vdd with 0.4 pF (vtrip, the ring's own crossing
level, left the plates 0.3 V below vss at ss -40 C: the node's mean sits above vtrip, as its fall is the slow
edge). Bench tuning then passes each band in its first run but band 15's first (its time step), once the V-I
chain settles fast too (docs/failures/vco_bias_settling.md).
