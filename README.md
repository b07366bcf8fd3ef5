# DRILL: a divider-less sub-sampling ring PLL on SKY130

DRILL is a clock-generator IP for SKY130 (1.8 V +-5 %, -40..105 C) that gives each tile of a many-tile
accelerator its own clock, 640 to 1200 MHz in 40 MHz channels (N = 16..30) off a 40 MHz reference, and hops
between channels when the tile's power manager asks. Locked, the loop has no divider: a sub-sampling detector
samples the ring oscillator's node on a switch and MIM capacitor (with a complementary switched dummy), a
pulser gates a transconductor pump into a passive RC filter, and a three-stage current-starved ring with a
16-band switched-capacitor bank closes the loop. A frequency-locked helper (TSPC 2/3 divider, 3-state PFD with a
dead zone, charge pump) brings every start and hop inside the sampler's capture range. It ships as hand-written
SPICE netlists of kit devices, one drawn block, SystemVerilog control logic and a real-number SystemVerilog
model, all behind make targets.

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
No sign-off run has filled this table yet.
<!-- results:end -->

The rows above are sign-off's own table from the last full run. In short, for this first cut (schematic): the
band bank covers every channel at every corner at both ends of the temperature range; the whole transistor
loop locks at channel 30 at the typical corner; rows that wait for the loop model, the noise estimate, the
control logic, the drawn oscillator or a better figure are listed, each with its reason, in `signoff/pending`.
The datasheet (docs/datasheet.md) gives the figures per corner with the runs that made them, the tuning curves
and the lock transient; docs/architecture.md is the block contract; docs/failures/ keeps each design failure
met, with its cause and fix.

## Commands

    make loop     # the closed transistor loop at channel 30 (1200 MHz), typical corner, with its figures
    make check    # the test command: measurement tests, `signoff run` on each configuration, the pending list

Also: `make tuning` (the band bank at the typical corner), `make behavioural` (the loop closed on behavioural
blocks, no sign-off row), `make plots`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`): CI runs
`signoff run` whole on each configuration in `signoff/`. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
which CI prints. The specification's limits are a locked copy, `signoff/drill.limits.toml`.
