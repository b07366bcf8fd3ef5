# Ring layout: wire on the ring nodes and the band capacitors' bottom plates costs the top band (drill_vco)

Seen in: the first drawings of layout/drill_vco.py (not kept), bench ring of signoff/ring.toml at tt
(`signoff sim signoff/ring.toml ring --corner tt`), band 15 at vctrl 1.4 V, -40 C: 1226 MHz where the
same bench on the schematic with its estimated wire loads gives 1811 MHz (0.68) and on the schematic without
them 2472 MHz. Magic put 30 to 33 fF on each ring node, against 4 to 6 fF of estimate.

Cause: two kinds of wire, found by deleting groups of the extracted capacitors from a run's netlist and
rerunning band 15 (tt, -40 C; two later drawings, not kept either, at 1243 and 1420 MHz):
- the ring nodes' own wire: metal3 columns left of the rows, spanning all three stages, and metal2 tracks
  from the inverters to them (at 1243 MHz: 2040 MHz without the nodes' capacitors, 1371 MHz without those
  between the nodes alone);
- the band capacitors' bottom plates (cb nets): with a bit off, the plate's capacitance to ground sits in
  series with its MIM capacitor, and a plate's few fF to ground is nearly all seen by the node. Each cb
  first ran on tracks to a column of its own, its plate over the stage's busy channels (at 1420 MHz, with
  the columns already moved: 1646 MHz without the cb nets' capacitance to nets other than the node, 1665 MHz
  without the nodes' capacitance to vdd and vss).
The capacitance between a node and its own bottom plates (the MIM's edge, 8 fF a node) changes nothing at
band 15 (1420 MHz with and without it).

Fix: the node columns over the rows next to the inverters whose pins they join (tracks of 1 to 3 um), all
three of one length; each switch under its pull-up, their drains joined by one metal1 jumper with a via
stack to the plate right above; plates at most two units tall over the middle of the stage, where no track
passes under them. At the committed drawing: 1442 MHz at tt -40 C (0.80 of the schematic with its
estimates), 21.8 / 25.0 / 25.5 fF on osc / r2 / r3. What remains is mostly the columns' 40 um of metal3
and the plates' own area; the next steps are shorter stages (fewer tracks a channel) and plates over empty
field. The row ring_top still misses at ss_hot -40 C (signoff/pending).

The redesigned ring (drill_vco with its bank slices, the V_gs-referenced floor, 15 fF of estimated wire a
node) leaves room for the drawn wire in its schematic, and its drawing takes the steps above. Each stage is one
p row and one n row (20.4 um a stage): the slices' switches and bias nfets stand in the n row right of the
ring's devices, drains up, and their bias resistors lie one above the other in the p row's band, out of the
n-well, each head right above the drain it joins; the plates lie over those resistors and the bank's own
jumpers, where no track passes. On the netlist at commit 1bf77e6 (bench ring, ss_hot -40 C), a first drawing
with the resistors in a third row under each stage (28 um a stage, 77.8 x 145.1 um, not kept) put 17.1 / 20.6
/ 20.6 fF on osc / r2 / r3 besides 11.6 fF from each node to its own bottom plates, and ran band 15 at 1528 MHz;
the two-row stage, 15.7 / 18.4 / 18.7 fF, at 1580 MHz. With the netlist at commit 6ff94b1 the drawing is
83.47 x 112.53 um with 16.0 / 18.7 / 18.9 fF (plus the same 11.6 fF) and meets ring_top at every corner and
temperature (signoff run of signoff/ring.toml; the figures are in the README): band 15 at 1.4 V runs at 0.87 to
0.90 of the schematic with its estimated wire loads and 0.59 to 0.61 of the bare schematic at the six corner-
temperatures (bench ring; the schematic runs with `signoff sim ... --schematic`, the estimates from a copy of
the configuration whose schematic is blocks/drill_vco.spice; netlist at commit 4eda267). The node columns are still
41.7 um long: r3 reaches from stage 0's inputs to stage 2 and its bank, and the other two are drawn as long; r2
and r3 carry the buffer's gates and their tracks, osc the shortest wire.
