# Bench loop's first check at tt ended on a spurious root in drill_lockdet, and the lock run jumped

**Seen.** The CI run at commit d3be187 (drill_lockdet on the core's en): bench loop at tt gave model_agreement
68.6 % (14.3 % in the two-core CI run at commit 46f004f) and a lock time of 0.731 us; its sampling error jumped
by -29.9 ps in one reference cycle at 531 ns and the loop pulled back from there. The lock run's start state (the
last check's, which the lock run takes whole) held 1477.5 V on xcore.xlockdet.sah1. The same lock deck rerun
alone showed vsam and drill_lockdet's nb rippling at about 180 MHz from the tenth cycle on, growing, until vsam
fell to -0.86 V at 517 ns; with drill_lockdet's nodes left out of the start state (the operating point solving
them) the run was clean and settled at +47.3 ps by its eighth cycle; with Gear integration the fall came at the
second cycle (design runs). ss_hot and ff_cold were not touched.

**Cause.** Check 0, the first open-loop check from the presets, has ss_en = 0, and drill_lockdet now runs in it.
The deck starts in the track phase, smp low, so the comparators' strobe is on and their latches regenerate: the
initial operating point's dynamic and true gmin stepping failed, and source stepping ended on a spurious root
with about 1486 V across a degeneration resistor of one pair (sal2 1485.6 V in a rerun of the same deck, sah1
1479 V in the CI run): the kit's res_xhigh_po model has a body resistance
rbody (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)) with bp2 = -0.1228, which falls to zero and below past about
1.1 kV across a 160 um resistor, so such a root satisfies the model. The checks carried it on (each continues
from the one before), and the lock run started from it. Before drill_lockdet took en, ss_en = 0 held it off in
the checks and nothing regenerated.

**Fix.** Every deck that presets the whole drill_core gives drill_lockdet's comparators their rest state with its
other presets (benchlib.LOCKDET_REST: decided "in the window", the integrating nodes precharged), as it gives the
PFD's stretchers theirs: the same check 0 deck then found its operating point by dynamic gmin stepping, every node
within the rails (design run). And a check's or snapshot's state must be a circuit's: benchlib.physical_state
refuses one with a node more than 1.5 V outside the rails, so that such a root stops the bench rather than start
its lock run.
