# The gear switch's wide nfet leaked 163 pA into the filter at ss_hot

**Seen.** drill_lpf's unit bench with the gear switch's transmission gate built from a 16 um nfet_01v8_lvt and an
nfet dummy (ss_hot, schematic; a run not kept): 163 pA into vctrl and vc1 with gear = 0, against a few pA for the
preset switch alone; at that leakage the filter drifts about 4 mV a millisecond, which the sub-sampling loop
must hold against in lock.

**Cause.** An lvt nfet off with its gate at vss leaks through its channel at 105 C with the slow corner's low
threshold margin, and 16 um of it (sized for the on-resistance at the cold end) is most of that leakage.

**Fix.** The nfet at 4 um and the on-resistance taken by a pfet_01v8 64/0.15 in its own n-well tied to vc1, with
a pfet dummy (drill_lpf's header): 30 pA at ss_hot. The cost is the switch's on-resistance at the cold slow end:
2.4 kohm at 0.9 V at ss -40 C (0.44 of R / 4), so the gear's R there is about R / 2.5 rather than R / 4; at the
three corners of the loop's runs (tt, ss_hot, ff_cold) it is 0.26 of R.
