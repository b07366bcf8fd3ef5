# Oscillator: wire loads on the band switches' nodes cost the top band its margin (drill_vco)

Seen in: the oscillator written out as blocks/drill_vco.spice with the wire-load convention of the block
contract (2 fF plus 1 fF a gate on every net it drives), schematic, band 15 at ss -40 C and 1.4 V: 1169 MHz
against 1337 MHz in the design runs without them (not kept), under the
1200 MHz of tuning_high.

Cause: each of the twelve bottom-plate nodes of the band capacitors carries 2 fF of estimated wire. With a
switch off, that 2 fF sits in series with its capacitor and adds to the fixed capacitance of the ring node
(about 7 fF a node, a fifth of it), which the top band feels most.

Fix: the V-I's degeneration resistor from 5 to 3.5 um (about 3.3 to 2.6 kOhm), which raises the top of each
band and leaves the bottom (set by the floor resistor) alone: 1245 MHz at ss -40 C band 15. The price is a
higher K_vco (about 800 MHz/V in the upper half of the band at 1200 MHz, tt). The headroom at the slowest
case stays small: see the datasheet.
