# The window detector judged no sample for a microsecond after each handover

**Seen.** drill_core fed drill_lockdet ss_en, the sampler pump's enable, which is low through every FLL phase.
Bench handover (benches/handover.py: drill_core's own lines of the blocks on vsam's path, ss_en low for 40
reference cycles and high again, twice, the held sample 0.5 V above and then below vtrip from four cycles before
each handover, the bits read by kit flip-flops on ref_clk, 72 reads after each handover) at commit b3540fc,
`signoff sim signoff/drill.toml handover --corner tt,ss_hot,ff_cold --at temp=-40,105` and the corners' own
temperatures (schematic, the ring extracted): 58..139 of the 144 reads misreported the held sample; the first read
from which every read was right came 43 / 55 / 33 samples after the handover's for win_hi and 45 / 58 / 34 for
win_lo at tt / ss_hot / ff_cold, 29 at the least (ff_cold 105 C) and more than 72 at ss -40 C. Until then the
outputs gave the SR latches' decisions from before ss_en fell: after a locked channel, "in the window". The logic
reads the bits from the third cycle after a handover (drill_acq's CAP_SKIP, drill_lockmon's two skips), so its
capture judgement was blind at every handover: the boost ended on the stored "in window" and a handover that had
not captured was never sent back to the FLL. Bench model at the same commit, whose model now carries the measured
start-up (win_blind_samples 45 / 58 / 34), gave hop_us 11.125 / 5.95 / 11.65 us against 5, with 9 / 1 / 16 model
assertions (`signoff sim signoff/drill.toml model --corner CORNER`, design runs; their noise budget did not run).

**Cause.** While en = 0 the block pulls nb to vss (XMBO) and opens both strings (MSW, MSW2). When en rises, nb
charges through the HI string (about 4.5 Mohm) onto MB, XCNB and the tail gates, near a picofarad, and the
comparators decide nothing until the tails conduct; XOH and XOL pass the latches' stored state meanwhile. No bench
had seen it: the unit bench holds en high, the model decided from the first cycle after ss_en rose, and the
transistor loop runs tie ss_en high from their operating point.

**Fix.** drill_core feeds drill_lockdet its en: the block is biased with the core, decides every held sample
through the FLL's phases, and its bits give the sample of a handover's own edge at the first read after it. Bench
handover on that wiring (commit 4e4a0e0, the same six points, design runs): 0 misreads at tt, ss_hot and ff_cold at
105 C and at tt and ff_cold at -40 C, every read right from the first; at ss -40 C win_hi was right from the first
read and win_lo never rose, for another cause (lockdet_lo_cold.md). The gain-set records of commit 4e4a0e0
(the new wiring, the old LO stage) gave hop_us 4.25 / 4.575 / 4.075 us. The logic's skips stay: they keep the
samples of the handover's own edge and the next, which the pump has not moved yet, out of the capture and lock
runs. The model keeps the measured start-up as win_blind_samples (0 on this wiring), and bench handover's row,
handover_window, keeps the case.
