# Oscillator: a slow V-I chain leaves bench tuning's windows unsettled (drill_vco)

Seen in: the redesign of drill_vco for its layout and noise (p mirror in 4/0.5 lvt units, mirror ratios 3.5
and 4.5), bench tuning at ff_cold, schematic: after each vctrl step the ring's period crept for several ns, so
the windows at 0.9 V broke the bench's settling rule (periods within 0.25 %) in run after run.

Cause: the node pd carries the gates of 64 units of 4/0.5 um (about 1 pF) and was driven by the diode MPD
alone (4 units at 150..280 uA): a time constant of about 2 ns at ff 105 C after a step of vctrl (a design deck,
not kept: 0.4 -> 0.9 V at 10.3 ns, the period 350.8 / 335.1 / 332.6 / 332.2 ps at 12 / 14 / 16 / 18 ns), against
the bench's 1 ns of settling and two periods.

Fix: twice the current in the V-I chain and in its diodes at the same density (MPD, MPN and MND 8 units, MVI
m = 6, RD and RF 1.41 um wide), which halves the mirror ratios (p side 14 / 8, n side 18 / 8) and the time
constant (330.8 / 330.5 / 330.5 ps at 14 / 16 / 18 ns in the same deck); and bench tuning's SETTLE_NS from 1 to
3 ns, the chain's settling after a step (its docstring). Every band then passes in its first run at ff_cold but
band 15 (whose first run is planned before any period is known).

Seen again in bench model (the block measurements that feed the loop model, tt and ss_hot, schematic): with the
p unit at 4/0.5 um the ring's frequency lagged vctrl by 1.15..1.24 ns on the bench's 15 ns ramps (its lag fit),
the rising and falling readings differed by up to 1.37 % rms after the fit (1.5 % allowed), the falling
readings of band 14 at ss_hot stopped at 0.364 V (the grid starts at 0.3 V), and at tt band 12's curve dipped
at the grid's foot; the bench failed at both corners. Fix: the p unit at 4/0.35 um (pfet_01v8_lvt's least
length): less gate area on pd and a higher W/L for the same current. After the same vctrl step at ss -40 C the
period settles within 0.1 ps by 3.5 ns where 4/0.5 took about 6 ns (design decks, not kept).
