# DRILL: a divider-less sub-sampling ring PLL on SKY130

DRILL is a clock-generator IP for SKY130 (1.8 V +-5 %, -40..105 C) that gives each tile of a many-tile
accelerator its own clock, 640 to 1200 MHz in 40 MHz channels (N = 16..30) off a 40 MHz reference, and hops
between channels when the tile's power manager asks. Locked, the loop has no divider: a sub-sampling detector
samples the ring oscillator's node on a switch and MIM capacitor (with a complementary switched dummy), a
pulser gates a transconductor pump into a passive RC filter, and a three-stage current-starved ring with a
16-band switched-capacitor bank closes the loop. A frequency-locked helper (TSPC 2/3 divider, 3-state PFD with a
dead zone, charge pump) brings every start and hop inside the sampler's capture range. It ships as hand-written
SPICE netlists of kit devices, SystemVerilog control logic and a real-number SystemVerilog model, all behind make
targets; its one block to be drawn, the ring oscillator with its band bank, is drawn by a klayout.db script
(layout/drill_vco.py) and signed off alone by its own configuration, signoff/ring.toml (kind analog).

## Block diagram

```
 ref_in ->[drill_refbuf]--smp--------+----------------+
   (40 MHz)     |                    v                v
                +--ref_clk--+   [drill_pulser]-pul->[drill_pump]<-vtrip--+
                |           |     ^trim0..3          |  ^vsam            |
                |           |                        |  [drill_sampler]<-osc--+
                |           v                        v    (+ dummy)      |    |
                |      [drill_pfd]-up,dn->[drill_fllcp]->vctrl--[drill_lpf]   |
                |           ^ (dead zone)             |    (R, C1, C2, preset to vmid)
                |           |                         +-->[drill_vco]--------+
                |        div_out<-[drill_div]<--ck-------(3-stage starved ring, band0..3)
                |                 (4 x drill_tspc23, nsel0..3)   |ck
 [drill_bias] nbias, pbias, vmid -> pump, fllcp, lpf             +-->[drill_clkbuf]-> clk_out (tile clock)
                v ref_clk, div_out, up, dn                             ^ clk_en (glitch-free gate)
        [drill_ctrl] (SystemVerilog, sky130_fd_sc_hd, clocked by ref_clk) <-> register port, lock, lol_irq
```

## Results

<!-- results:begin -->
From `signoff run signoff/drill.toml`, run folder `build/signoff/drill of another checkout`, table of 2026-12-23 07:04 UTC, commit 00f1dd3; every transistor figure from the schematic, with drill_vco extracted from its layout (as signoff/drill.toml names the netlists), and the rows marked (model) from the loop model fed by the block benches of the same run. Written by tools/results_table.py from sign-off's spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference spur at 1200 MHz in the closed-loop transistor run | at most -32 | -47.492 | dBc | ff_cold | -56.133 | -47.492 | met on the schematic |
| supply power at 1200 MHz in the closed-loop transistor run | at most 20 | 4.6438 | mW | tt | 4.6438 | 4.6438 | met on the schematic |
| channels 16..30 that no band reaches with vctrl within 0.4..1.4 V | at most 0 | 0 | channels | tt temp=-40 | 0 | 0 | met on the schematic |
| lowest frequency of the band bank with vctrl within 0.4..1.4 V | at most 640 | 406.77 | MHz | ff_cold temp=105 | 174.79 | 406.77 | met on the schematic |
| highest frequency of the band bank with vctrl within 0.4..1.4 V | at least 1200 | 1340.8 | MHz | ss_hot temp=-40 | 1340.8 | 2435.3 | met on the schematic |
| least overlap of adjacent bands with vctrl within 0.4..1.4 V | at least 40 | 133.83 | MHz | ss_hot temp=-40 | 133.83 | 318.43 | met on the schematic |
| worst hop between any two channels: within 0.1 % in frequency with sub-sampling lock regained (model) | at most 5 | 4.55 | us | ss_hot | 4.05 | 4.55 | met on the schematic |
| least closed-loop bandwidth over channels 16..30 after trim (model) | at least 1.4 | 1.4862 | MHz | ff_cold | 1.4862 | 2.3195 | met on the schematic |
| greatest closed-loop bandwidth over channels 16..30 after trim (model) | at most 2.8 | 3.1929 | MHz | ss_hot | 2.1742 | 3.1929 | missed on the schematic |
| greatest closed-loop peaking over channels 16..30 after trim (model) | at most 2 | 1.7496 | dB | ff_cold | 0.91307 | 1.7496 | met on the schematic |
| rms jitter at 1200 MHz, 10 kHz..20 MHz: estimate from .noise and the impulse sensitivity function through the model | at most 12 | 6.977 | ps | tt | 6.7257 | 6.977 | met on the schematic |
| stretch: rms jitter at 1200 MHz, 10 kHz..20 MHz (estimate) | at most 10 | 6.977 | ps | tt | 6.7257 | 6.977 | met on the schematic (stretch) |
| stretch: reference spur at 1200 MHz | at most -35 | -47.492 | dBc | ff_cold | -56.133 | -47.492 | met on the schematic (stretch) |
| settled output frequency error, transistor loop, typical corner | at most 100 | 2.0366 | ppm | tt | 2.0366 | 2.0366 | met on the schematic |
| settled output frequency error, transistor loop, every corner | at most 100 | 2.0912 | ppm | ss_hot | 0.21363 | 2.0912 | met on the schematic |
| sampling-point wander over the last 20 reference cycles, transistor loop, typical corner | at most 10 | 0.80048 | ps | tt | 0.80048 | 0.80048 | met on the schematic |
| sampling-point wander over the last 20 reference cycles, transistor loop, every corner | at most 10 | 2.6163 | ps | ff_cold | 0.80048 | 2.6163 | met on the schematic |
| reported: jitter-power figure of merit 10 log10((sigma_t / 1 s)^2 (P / 1 mW)) at 1200 MHz (estimate) | no limit | -216.46 | dB | tt | -217.43 | -215.44 | measured on the schematic (stretch) |
| reported: reset to lock flag, with bias settle, band search of every channel, FLL acquisition and handover (model) | no limit | 164.8 | us | tt | 141.87 | 165.82 | measured on the schematic (stretch) |
| reported: duty cycle of the buffered tile clock at 1200 MHz in the closed-loop transistor run | at least 40, at most 60 | 44.897 | % | ff_cold | 44.897 | 46.741 | met on the schematic (stretch) |
| model against transistors: worst error of the response to a reference phase step, as a share of the step | at most 20 | 21.851 | % | ss_hot | 13.512 | 21.851 | missed on the schematic |
| assertions on the model's handover and hop timing that fired | at most 0 | 0 | failures | tt | 0 | 0 | met on the schematic |
| sampling-point offset from sampler and pump mismatch, untrimmed, after gain trim (mean +- 3 sigma) | at least -50, at most 50 | -56.399 | ps | tt, 3sigma of 10 samples | -56.399 | -27.499 | missed on the schematic |
| failed checks of the self-checking logic bench closed around the loop model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| reference cycles in which the lock flag stands while the frequency error exceeds 0.1 % | at most 0 | 81 | cycles | tt | 81 | 81 | missed |
| tile clock edges let through before lock | at most 0 | 0 | edges | tt | 0 | 0 | met |
| band searches started by a hop between channels | at most 0 | 0 | searches | tt | 0 | 0 | met |
| channels left without a band after band search | at most 0 | 0 | channels | tt | 0 | 0 | met |
| output bits unknown after reset, in Icarus | at most 0 | 0 | bits | tt | 0 | 0 | met |
| worst setup slack, slow corner, 5 % derate | at least 0 | 0.0771 | ns | tt | 0.0771 | 0.0771 | met |
| worst hold slack, slow corner, 5 % derate | at least 0 | 0.339 | ns | tt | 0.339 | 0.339 | met |
| worst setup slack, fast corner, 5 % derate | at least 0 | 1.1221 | ns | tt | 1.1221 | 1.1221 | met |
| worst hold slack, fast corner, 5 % derate | at least 0 | 0.1583 | ns | tt | 0.1583 | 0.1583 | met |
| on-chip variation derate, early and late, that the flow's timing applied | at least 5 | 5 | % | tt | 5 | 5 | met |
| detailed-route DRC violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| antenna violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| window reads in the 72 after each of two handovers that do not give the held sample's side (drill_lockdet as drill_core wires it) | at most 0 | 72 | reads | ss_hot temp=-40 | 0 | 72 | missed on the schematic |
<!-- results:end -->

The CI run that made this table (`.ci/run` on a clean clone at commit 00f1dd3, 8 cores, empty HOME, ../shared
beside it, nothing else running) took 43 minutes in all (drill.toml's spec check 26.7, its faults 14.8), with
sign-off's benches at 197.8 core-minutes by their run folders' times (tools/run_times.py): bench loop 20.3 /
18.0 / 23.3 minutes at tt / ss_hot / ff_cold, bench model 14.8 / 12.3 / 15.1, the pump fault's bench model 14.6 /
12.1 / 14.8, bench handover 2.3..2.8 a point (15.4 for its six), tuning 1.5..2.0 a point, offset 1.0..1.2 a
sample, logic 2.7, flow 6.4 (docs/datasheet.md, "Verification runs and their times"; docs/failures/
ci_over_budget.md). It is the first whole CI run with bench flow in it: all seven flow rows met (setup slack
0.077 / 1.122 ns and hold slack 0.339 / 0.158 ns at the slow / fast Liberty corner, 5 % derate, no route or
antenna violation; 0 minimum-pulse-width violations and no register clock pin that no clock reaches, the PFD's
stretched pulses being clocks up_clk and dn_clk), with 4,402 cells and 6.66 mW by the flow's own estimate, in
10.5 CPU-minutes by its own count; its last step, the gate-level check of its own netlist, passed (the model's
cold start to the lock flag 165.30 us on the gates, the hop 30 -> 16 locked 2.826 us after the write and settled
in 3.000 us). The slow corner's worst setup path is nsel's output on div_clk (its clock tree's 0.58 ns of
insertion delay within the 1.667 ns that two ck periods at 1200 MHz allow); the window bits reach drill_acq's
state with 0.46 ns to spare there (the flow's final timing report of that run; docs/failures/flow_window_setup.md).
On two cores (`taskset -c 0,1 bash .ci/run` on a clean clone at commit 1bbf2ef, ../shared beside it, empty HOME,
CI=true) CI ended in 103.3 minutes, rc 0, inside its 120 (drill.toml's spec check 77.5 minutes with four benches
sharing the two cores, its faults 23.6), with the same table as above; the run before on two cores, at commit
46f004f, could not end inside 120 (docs/failures/ci_over_budget.md). `make loop` alone on another fresh clone
with an empty HOME (commit 1bbf2ef, on one core beside that run) built the venv and the layout and met its rows
at tt in 16 minutes. In both CI runs sign-off's spec check of signoff/drill.toml was **OPEN** (every row that
fails stood in the pending list) and its faults check caught both planted faults; signoff/ring.toml is **SIGNOFF
PASS**. `signoff/pending` lists, each with its reason, every row not met yet and every part not built yet, and
CI prints it. The ring oscillator, drill_vco, is drawn (layout/drill_vco.py, 84.97 x 108.77 um) and signed off
alone by signoff/ring.toml (DRC in KLayout and Magic, LVS, extraction, and band 15 at 1.4 V reaching 1342 MHz at
its worst, ss -40 C, at commit 6a02a14); every bench of signoff/drill.toml simulates its extracted netlist. In short (the model's
rows on the gains that bench model measures at each corner on that netlist): the band bank covers every channel
at every corner at both ends of the temperature range (1340.8 MHz at the top at ss -40 C, 406.8 MHz at the bottom
at ff 105 C, bands overlapping by 133.8 MHz or more); the whole transistor loop locks at channel 30 at every
corner, within 2.1 ppm, its sampling point wandering 2.6 ps at most, its reference spur -47.5 dBc at worst, 4.64
mW at tt; the control logic calibrates a band for every channel and a pulser trim for every band in use from its
own measurements, hops with a geared FLL and hands over to the sampler, which judges its own capture and lock
through drill_lockdet's window (about 30 ps each side; the detector runs with the core, so that its bits give every
held sample from the first read after a handover, bench handover, except win_lo at ss -40 C, which never rises
there: handover_window pending), and keeps the tile clock gated until lock; the worst hop
between any two channels takes 4.05..4.55 us (hop_time met at every corner, no model assertion); the jitter
estimate at 1200 MHz is 6.7..7.0 ps (the stretch row's 10 ps met); the loop bandwidth holds 1.4..2.8 MHz after
trim at tt and ff_cold but not at ss_hot (3.19 MHz); the sampling offset's mean less 3 sigma is -56.4 ps against
-50 (its samples read their zero about 4.7 ps less negative than the settled one:
docs/failures/detector_pass_settling.md); the model follows the transistors' phase step within 13.5..21.9 %
against 20; the lock flag
stands for some cycles after abrupt disturbances (81 over bench logic's cases against 0), each pending with its
attempts. Only the last line of `signoff run` saying SIGNOFF PASS means signed off. The datasheet
(docs/datasheet.md) gives the figures per corner with the runs that made them, the register map and how to use
the model; docs/architecture.md is the block contract; docs/failures/ keeps each design failure met, with its
cause and fix.

## What is in it

| part | where | what |
|---|---|---|
| analog blocks | blocks/*.spice | one hand-written kit-device subcircuit a file, each header giving its topology, sizes and their reasons |
| control logic | rtl/*.sv | drill_ctrl: registers, sequencer (bias, band search, per-band trim by a kick of the FLL, acquisition, handover, lock, loss of lock, FLL-only fallback), synthesisable SystemVerilog on ref_clk |
| logic flow | flow/ | flow/config.mk and flow/drill_ctrl.sdc: drill_ctrl through the stock OpenROAD flow for sky130hd (`make flow`), both Liberty corners, a 5 % derate, routed with antenna repair; flow/report.tcl times the routed block one corner at a time for bench flow (benches/flow.py) |
| real-number model | model/drill_core_model.sv | drill_core as charge per reference cycle, the filter's exact update and the ring's phase, with assertions on handover and hop time; parameters from bench model (model/PARAMS.md) |
| linear model, noise | model/loop_linear.py, model/noise_budget.py | the sampled loop's bandwidth and peaking per channel; the jitter estimate by source |
| ring layout | layout/drill_vco.py | drill_vco drawn with klayout.db on sky130A (sizes in a table at its top, the bank slices drawn device by device): `make layout` writes build/layout/drill_vco.gds; `make layout-plot` the picture docs/plots/layout_drill_vco.png. 84.97 x 108.77 um; extracted (Magic), 15.4 / 18.1 / 18.4 fF of wire on osc / r2 / r3 besides 11.6 fF from each node to its own bank's bottom plates; band 15 at vctrl 1.4 V 1342 MHz at its worst (ss_hot -40 C; 1807 / 1913 at tt, 2405 / 2431 at ff_cold, 1477 at ss_hot 105 C: commit 6a02a14, `signoff run signoff/ring.toml`, which also catches its two planted faults) |
| benches | benches/ | plain ngspice decks (benches/unit/) and the sign-off benches loop, model, handover, tuning, offset, logic, reset, flow. The command benches simulate the netlist that sign-off hands them with each subcircuit's parallel fingers merged (benches/benchlib.py: transistors of one model, W and L on the same gate, bulk and channel nets become one instance with m = mult = their count, junctions summed per net): the extracted ring's 250 transistors run as 62, about half the time, and bench tuning at tt gave the same figures to the printed digits as the CI run at commit 3755403 without it |

## Commands

On a fresh machine with the tools below, these two need nothing else (each builds build/venv first):

    make loop     # the closed transistor loop at channel 30 (1200 MHz), typical corner, with its figures
    make check    # the test command: measurement tests, `signoff run` on each configuration, the pending list

Tools the project needs, all on this machine and none from a registry (`.ci/run` checks each and fails plainly
without it): ngspice (every bench), Icarus Verilog (iverilog, vvp: the control logic and the real-number model),
Yosys (the logic's synthesis test), OpenROAD with the stock OpenROAD flow scripts under $FLOW_HOME (the logic's
flow, bench flow), `signoff` (sign-off, below), the sky130A kit under $PDK_ROOT, and KLayout's
Python ($PYTHON_EXE with the klayout module, for the layout script). Python packages come pinned from
requirements.txt into build/venv (`make venv`).

Other targets:

    make model    # the block benches at the typical corner feeding the loop model: bandwidth, peaking, hops, jitter
    make logic    # the control logic closed around the model, self-checking, on the three corners' gain sets
    make logic-quick   # its main and hop runs alone at the typical gain set, exit 1 on a failed check (under a minute)

and `make layout` (the ring's GDS, which `make signoff` builds first), `make flow` (drill_ctrl through the stock
OpenROAD flow for sky130hd on flow/config.mk, into build/flow) and `make flow-bench` (that and its timing at both
Liberty corners, as bench flow prints it), `make tuning`, `make offset`, `make reset`, `make tuning-curves` (the full tuning curves), `make loop-fine`
(a locked run at a quarter of the time step, hours), `make capture` (the sampler's capture range on
transistors, hours), `make gain-set CORNER=tt` (bench model with the detector at every trim code, for bench logic's
gain sets through tools/gain_set.py), `make behavioural`, `make model-lock` (the logic around the model on the typical
gain set from a cold start to channel 30, then 30 -> 16 -> 30, traced: the datasheet's model plots
docs/plots/model_lock_tt.png and model_hop_tt.png, drawn by `make model-lock-plots`), `make plots`. Each writes its run
folder under build/runs/.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`): CI runs
`signoff run` whole on each configuration in `signoff/`. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
which CI prints. The specification's limits are a locked copy, `signoff/drill.limits.toml`.
