# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench and corner that gave them, and are from the schematic.

## Sign-off deck ignored the signal level

The first conversion deck read `signal_mv` only inside a behavioural source, so signoff refused the row (the deck never used `{signal_mv}`). The deck now derives `signal_v` from `{signal_mv}` in a `.param` line and the pixel source uses that.

## Late charge from the injection cells

In the first cell, the nodes between the injection switch and the self-cascode floated between firings. The cascode kept conducting in weak inversion (about 85 mV per decade of time), so part of each firing's charge reached the DAC node microseconds later, and the first firing after an idle period delivered only 33 to 41 % of its charge (`dac_steps`, tt). The same tail showed as droop of every DAC node at ff_hot (`droop`: vs 55 LSB over 8 us). The cascode's source node is now parked at a driven level between firings, so every firing starts from one state and the cascode is off while idle.

## Injection switch leakage at 125 C

A minimum-length injection switch leaked from i_cap into the DAC node at ff_hot, so vs drooped by 1119 LSB over 8 us (`droop`, ff_hot). A 0.5 um switch, of high-threshold devices in the PU cell, brought that to 55 LSB before the tail above was cured.

## Cascode output resistance

A single 4 um NMOS cascode let the charge per firing change by 2 % per volt of output voltage (drain-induced barrier lowering), against the 0.4 % budget over a node's range. A self-cascode brought the change to 0.06 to 0.3 % (`cell_charge`).

## Trim search cross-coupling

PUC's calibration capacitor changes the effective capacitance of vs and so every step, not only the coarse one. The trim search therefore solves the three codes together from a measured 3 by 3 sensitivity matrix.

## Whole-converter CPU time

The first whole-converter deck at tt had not finished 13 us of transient after 40 minutes. The synthesised sequencer alone (354 kit cells) takes about 136 s of analysis for 1 us. With the first DAC cells in the netlist, each accepted time point took tens of seconds, and the DAC was the cause (the deck without it ran 20 ns in 24 s).
