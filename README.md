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
From `signoff run signoff/drill.toml`, run folder `build/signoff/drill`, table of 2026-12-19 23:12 UTC, commit cc899a4; every transistor figure from the schematic (no block is drawn yet), and the rows marked (model) from the loop model fed by the block benches of the same run. Written by tools/results_table.py from sign-off's spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| channels 16..30 that no band reaches with vctrl within 0.4..1.4 V | at most 0 | 0 | channels | tt temp=-40 | 0 | 0 | met on the schematic |
| lowest frequency of the band bank with vctrl within 0.4..1.4 V | at most 640 | 529.93 | MHz | ff_cold temp=105 | 137.5 | 529.93 | met on the schematic |
| highest frequency of the band bank with vctrl within 0.4..1.4 V | at least 1200 | 1273.4 | MHz | ss_hot temp=-40 | 1273.4 | 2619.8 | met on the schematic |
| least overlap of adjacent bands with vctrl within 0.4..1.4 V | at least 40 | 172.28 | MHz | ss_hot temp=-40 | 172.28 | 394.74 | met on the schematic |
| worst hop between any two channels: within 0.1 % in frequency with sub-sampling lock regained (model) | at most 5 | 7.925 | us | ss_hot | 5.6 | 7.925 | missed on the schematic |
| least closed-loop bandwidth over channels 16..30 after trim (model) | at least 1.4 | 1.5881 | MHz | tt | 1.5881 | 2.8065 | met on the schematic |
| greatest closed-loop bandwidth over channels 16..30 after trim (model) | at most 2.8 | 3.9876 | MHz | ss_hot | 2.1477 | 3.9876 | missed on the schematic |
| greatest closed-loop peaking over channels 16..30 after trim (model) | at most 2 | 1.5171 | dB | ff_cold | 1.0025 | 1.5171 | met on the schematic |
| rms jitter at 1200 MHz, 10 kHz..20 MHz: estimate from .noise and the impulse sensitivity function through the model | at most 12 | 11.114 | ps | tt | 9.1701 | 11.114 | met on the schematic |
| reference spur at 1200 MHz in the closed-loop transistor run | at most -32 |  | dBc |  |  |  | not measured |
| supply power at 1200 MHz in the closed-loop transistor run | at most 20 | 3.1179 | mW | tt | 3.1179 | 3.1179 | met on the schematic |
| stretch: rms jitter at 1200 MHz, 10 kHz..20 MHz (estimate) | at most 10 | 11.114 | ps | tt | 9.1701 | 11.114 | missed on the schematic (stretch) |
| stretch: reference spur at 1200 MHz | at most -35 |  | dBc |  |  |  | not measured (stretch) |
| settled output frequency error, transistor loop, typical corner | at most 100 | 1.3152 | ppm | tt | 1.3152 | 1.3152 | met on the schematic |
| settled output frequency error, transistor loop, every corner | at most 100 | 4.9075 | ppm | ff_cold | 0.39598 | 4.9075 | met on the schematic |
| sampling-point wander over the last 20 reference cycles, transistor loop, typical corner | at most 10 | 1.3571 | ps | tt | 1.3571 | 1.3571 | met on the schematic |
| sampling-point wander over the last 20 reference cycles, transistor loop, every corner | at most 10 | 4.1867 | ps | ff_cold | 0.34703 | 4.1867 | met on the schematic |
| reported: jitter-power figure of merit 10 log10((sigma_t / 1 s)^2 (P / 1 mW)) at 1200 MHz (estimate) | no limit | -214.16 | dB | tt | -216.41 | -213.99 | measured on the schematic (stretch) |
| reported: reset to lock flag, with bias settle, band search of every channel, FLL acquisition and handover (model) | no limit | 409.07 | us | tt | 380.65 | 424.57 | measured on the schematic (stretch) |
| reported: duty cycle of the buffered tile clock at 1200 MHz in the closed-loop transistor run | at least 40, at most 60 | 42.059 | % | ff_cold | 42.059 | 44.642 | met on the schematic (stretch) |
| model against transistors: worst error of the response to a reference phase step, as a share of the step | at most 20 | 55.288 | % | ss_hot | 10.306 | 55.288 | missed on the schematic |
| assertions on the model's handover and hop timing that fired | at most 0 | 12 | failures | ss_hot | 2 | 12 | missed on the schematic |
| sampling-point offset from sampler and pump mismatch, untrimmed, after gain trim (mean +- 3 sigma) | at least -50, at most 50 | -58.601 | ps | tt, 3sigma of 10 samples | -58.601 | -23.132 | missed on the schematic |
| failed checks of the self-checking logic bench closed around the loop model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| reference cycles in which the lock flag stands while the frequency error exceeds 0.1 % | at most 0 | 0 | cycles | tt | 0 | 0 | met |
| tile clock edges let through before lock | at most 0 | 0 | edges | tt | 0 | 0 | met |
| band searches started by a hop between channels | at most 0 | 0 | searches | tt | 0 | 0 | met |
| channels left without a band after band search | at most 0 | 0 | channels | tt | 0 | 0 | met |
| output bits unknown after reset, in Icarus | at most 0 | 0 | bits | tt | 0 | 0 | met |
| worst setup slack, slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack, fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| on-chip variation derate, early and late, that the flow's timing applied | at least 5 |  | % |  |  |  | not measured |
| detailed-route DRC violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| antenna violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
<!-- results:end -->

The CI run that made this table (`.ci/run` on a clean clone at commit cc899a4, 8 cores) took 50.2 minutes and
ended **SIGNOFF OPEN**: every row that fails stands in the pending list, and the three planted faults were
caught (a logic slip by logic_bench, the ring's floor resistor by tuning_overlap, the pump's degeneration
resistor by bandwidth_low). The rows above are sign-off's own table from that run; `signoff/pending` lists, each with its reason,
every row not met yet and every part not built yet, and CI prints it. In short (schematic; the model's rows on
the gains that bench model measures at each corner): the band bank covers every channel at every corner at both
ends of the temperature range; the whole transistor loop locks at channel 30 at every corner (its reference
spur -48 dBc at ff_cold, and at tt below what the bench's time step resolves; -60 dBc in the quarter-step
record); the control logic calibrates a band for every channel, a pulser trim for every band in use and a
divider-phase injection for every channel from its own measurements, hops without a band search and keeps the
tile clock gated until lock; the jitter estimate at 1200 MHz is 9.2..11.1 ps; the loop bandwidth holds
1.4..2.8 MHz after trim at tt and ff_cold but not at ss_hot, a hop takes about 3.3 us but the worst hop between
any two channels 5.6..7.9 us against 5, the sampling offset reaches -58.6 ps against +-50 at tt, and the model
follows the transistors' phase step within 10 % at tt but not at ss_hot (55 %) or ff_cold (30 %) (each pending
with its attempts). The datasheet (docs/datasheet.md) gives the figures
per corner with the runs that made them, the register map and how to use the model; docs/architecture.md is the
block contract; docs/failures/ keeps each design failure met, with its cause and fix.

## What is in it

| part | where | what |
|---|---|---|
| analog blocks | blocks/*.spice | one hand-written kit-device subcircuit a file, each header giving its topology, sizes and their reasons |
| control logic | rtl/*.sv | drill_ctrl: registers, sequencer (bias, band search, per-band trim by a kick of the FLL, acquisition, handover, lock, loss of lock, FLL-only fallback), synthesisable SystemVerilog on ref_clk |
| real-number model | model/drill_core_model.sv | drill_core as charge per reference cycle, the filter's exact update and the ring's phase, with assertions on handover and hop time; parameters from bench model (model/PARAMS.md) |
| linear model, noise | model/loop_linear.py, model/noise_budget.py | the sampled loop's bandwidth and peaking per channel; the jitter estimate by source |
| ring layout | layout/drill_vco.py | drill_vco drawn with klayout.db on sky130A (sizes in a table at its top, the bank slices drawn device by device): `make layout` writes build/layout/drill_vco.gds; `make layout-plot` the picture docs/plots/layout_drill_vco.png. 83.47 x 112.53 um; extracted (Magic), 16.0 / 18.7 / 18.9 fF of wire on osc / r2 / r3 besides 11.6 fF from each node to its own bank's bottom plates; band 15 at vctrl 1.4 V 1330 MHz at its worst (ss_hot -40 C; 1787 / 1893 at tt, 2376 / 2398 at ff_cold, 1466 at ss_hot 105 C: commit b6404a0, `signoff run signoff/ring.toml`, which also catches its two planted faults) |
| benches | benches/ | plain ngspice decks (benches/unit/) and the sign-off benches loop, model, tuning, offset, logic, reset |

## Commands

On a fresh machine with the tools below, these two need nothing else (each builds build/venv first):

    make loop     # the closed transistor loop at channel 30 (1200 MHz), typical corner, with its figures
    make check    # the test command: measurement tests, `signoff run` on each configuration, the pending list

Tools the project needs, all on this machine and none from a registry (`.ci/run` checks each and fails plainly
without it): ngspice (every bench), Icarus Verilog (iverilog, vvp: the control logic and the real-number model),
Yosys (the logic's synthesis test), `signoff` (sign-off, below), the sky130A kit under $PDK_ROOT, and KLayout's
Python ($PYTHON_EXE with the klayout module, for the layout script). Python packages come pinned from
requirements.txt into build/venv (`make venv`).

Other targets:

    make model    # the block benches at the typical corner feeding the loop model: bandwidth, peaking, hops, jitter
    make logic    # the control logic closed around the model, self-checking, on the three corners' gain sets

and `make layout` (the ring's GDS, which `make signoff` builds first), `make tuning`, `make offset`, `make reset`, `make tuning-curves` (the full tuning curves), `make loop-fine`
(a locked run at a quarter of the time step, hours), `make capture` (the sampler's capture range on
transistors, hours), `make behavioural`, `make plots`. Each writes its run folder under build/runs/.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`): CI runs
`signoff run` whole on each configuration in `signoff/`. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
which CI prints. The specification's limits are a locked copy, `signoff/drill.limits.toml`.
