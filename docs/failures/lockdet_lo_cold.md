# win_lo never rose at ss -40 C: the LO comparator's nfet pairs were cut off at its threshold

**Seen.** Bench handover at commit 4e4a0e0 (drill_lockdet on drill_core's en), `signoff sim signoff/drill.toml
handover --corner tt,ss_hot,ff_cold --at temp=-40,105` (schematic, the ring extracted): 0 misreads at five of the six
points, 72 at ss -40 C, where vsam held 0.50 V below vtrip (vtrip 0.7265 V, the replica at that corner) never gave
win_lo in the 72 reads after the handover. A staircase of held levels on the same deck at ss -40 C (en and ss_en
high, four cycles a level; a design run) gave win_lo at no level from -0.15 to -0.60 V, win_hi from +0.305 V.

**Cause.** The LO comparator's first stage was two source-degenerated nfet_01v8_lvt pairs, A on vsam / vtrip and B
on the string taps r1 / r4, B replicating A at the threshold (r4 near vtrip, r1 near the threshold). At LO's
threshold vsam sits near 0.45..0.55 V; at ss -40 C an lvt nfet there conducts a few nA, so both pairs were steered
almost fully (in a DC sweep of the block at ss -40 C with vtrip 0.7265 V: the r1 device 28 nA against 407 nA on r4,
the vsam device under 10 nA from 0.25 V below vtrip down) and the decision rested on the two pairs' saturated
currents, which their common modes set: r4 is a tap of a vdd divider (0.786 V) and sat 60 mV above vtrip, so A's
vtrip device and B's r1 device together (367 + 28 nA) carried less than B's r4 device alone (407 nA), and the
comparator never decided "below". The DC sweeps
over vtrip 0.70..0.90 V showed the same at tt -40 C for vtrip 0.70 V, and a LO threshold that moved by about
-0.4 V per volt of vtrip at every corner: the replica held only where r4 sat on vtrip. The ring's vtrip spans
0.73..0.84 V over the corners and temperatures (drill_vco's replica at its operating point), the taps do not follow
it, and the first cut's r4 was set for an earlier ring's 0.83 V.

**Tried, not kept (commit 6843fef, reverted).** LO's first stage on pfet_01v8_lvt pairs (the same 0.42 / 0.5 um,
degeneration and string), pfet tails biased from a pfet diode that a copy of the nfet tails on nb fed, and the two
sums mirrored by nfet 2 / 8 um mirrors onto the same integrating nodes and second stage. At LO's low inputs the
pfets are well on at every corner, and in the same DC sweeps the crossing sat at -274 mV at tt for every vtrip from
0.70 to 0.85 V, -253..-262 mV at ss -40 C and -287 mV at ff -40 C, a sample 0.6 V below vtrip giving +219..+381 nA
of decision current everywhere; bench handover on it gave 0 misreads at all six points, and the unit bench at tt /
ss_hot / ff_cold thresholds of -264.5 / -249.4 / -277.1 and +341.9 / +324.7 / +363.3 mV, latency at most 8.3 /
9.7 / 6.6 ns (design runs on that tree). Two things sank it:
- mismatch: `make lockdet-mc` (ten seeds at tt) gave win_lo below -234.3 mV with sigma 84.0 mV, one seed at
  -37.0 mV, against 18.8 mV for the nfet stage. pfet_01v8_lvt's threshold mismatch (10.89 mV um in the kit's
  models, twice nfet_01v8_lvt's 5.456) puts 23.8 mV on each 0.42 / 0.5 um input device, four of them in the two
  pairs; by the same figures (an estimate, not a run) the pfet tails (5.856 mV um at 1.5 / 8 um, in weak
  inversion about 5 % of their current each) and the mirrors, which carry the whole sums, add current errors that
  the pairs' 1.4 Mohm of degeneration turns into tens of mV. Larger input devices load vsam: the vsam device is held to about the size of HI's, 1 fF for the two;
- bench model's window run (the gain-set records at commit 6843fef) stopped at all three corners: win_lo was not
  decided by one threshold on z at tt (its states overlapping over -240.7..-100.1 mV) and ff_cold (-261.6..-124.3
  mV), win_hi at ss_hot (+327.0..+327.2 mV): on the ring-like edge's cycles the stage did not decide on the held
  value alone. Not traced further.

**Open.** win_lo at ss -40 C: drill_lockdet's LO comparator needs a first stage that stays linear at its low inputs
with the nfet stage's offset and vsam's small load (bench handover's row handover_window, pending).
