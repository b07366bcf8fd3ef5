# A buffer in front of the FLL pump's gates swallowed the PFD's narrow pulses

**Seen.** drill_fllcp with a kit buf_4 between up (and dn) and the gates of its three legs (tt, schematic; a run
not kept): a 0.12 ns pulse at up reached only 0.95 V after the buffer and gave 0.005 fC of charge.

**Cause.** With the gear leg the pump's gates are about four times the load of the first design (up 13.2 um of
gate), so a buffer was put in front; but a buffer's own input edge and its internal stage filter a pulse of a
tenth of a nanosecond, the narrow pulses that hold the FLL on its dead zone's edge.

**Fix.** up and dn drive the legs' gates directly (nand2_1 / and2_1 for legs A and B, nand2_4 / and2_4 for leg
C, so that each slice's switch sees about the same edge). The heavier load on drill_pfd's outputs is in the PFD's
unit bench (its dead zone measured with this pump on up and dn).
