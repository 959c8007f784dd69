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

The first whole-converter deck at tt had not finished 13 us of transient after 40 minutes. The synthesised sequencer alone (354 kit cells at the time) took about 136 s of analysis for 1 us. With the first DAC cells in the netlist, each accepted time point took tens of seconds, and the DAC was the cause (the deck without it ran 20 ns in 24 s).

## T-switch leakage on the floating side

With 0.15 um devices on the floating side, the T-switch's PMOS leaked 2.7 nA at ff_hot with 0 V gate-source. The floating-side pair is 0.5 um long, which leaks about 2 pA.

## Preamp headroom and loading

Standard-threshold PMOS loads put the preamp's reference node at 0.34 V at ss_cold and pushed the input pair into triode, so the loads are low-threshold devices. A 10/4 input pair added about 0.3 pF to vs, so the pair is 6/4. Loads of 4/8 let the reference node settle too slowly inside the reset window, and decisions after 32 LSB steps came out wrong, so the loads were made smaller (1.5/3).

## Auto-zero level of vr

With vr zeroed to vcm, the preamp was zeroed with pout at vcm while every decision starts with pout at the reference node, which gave -8 mV of mean offset and 0.83 mV of sigma (`offset`, tt). vr is now zeroed to the reference node, and sigma is 0.37 mV.

## Latch reset kick

The StrongARM's reset kicked pout while the OTA was already integrating. The latch is now reset when prst rises (its clock is latch_clk and not prst), so the kick falls inside the reset window. The latch must then decide before the strobes rise, which is why the strobe delay chain is eight gates long.

## Latch at ss_cold and its output stage

A standard-threshold latch input pair never decided at ss_cold, so it is a low-threshold pair. A NAND SR latch loaded the two latch outputs differently according to its state, which showed as offset, so the outputs are buffered by equal inverters into a NOR SR latch.

## Integration method for latch decisions

Trapezoidal integration with 0.5 or 0.2 ns steps got latch decisions wrong at ff_hot. The comparator benches use gear integration with a 0.1 ns step, which agrees with a 0.05 ns trapezoidal run within 0.6 mV at vs.

## Preamp noise bandwidth and offset

The preamp's output pole at 53 ns gave 536 uV of input noise, so a 32 fF MIM loads pout. That raised the offset sigma to 0.9 mV, which a larger latch pair brought back down, at the cost of -9.4 mV of built-in offset at ff_hot. Smaller loads and the 32 fF MIM settled at 0.37 mV sigma at tt and -4.2 mV built-in offset at vs at ff_hot.

## pout reset switch

A T-switch as the prst switch let pout sit 154 mV from the reference during a large error, so the reset switch is a transmission gate of the same kind as the sampling switch.

## Sequencer test load and correction

Test mode at first applied the reset-loss correction, and test codes read up to 2 LSB off. The correction is now gated by the mode, because the TG never closes between the searches in test mode. A partial-cell pattern meant for the test load also leaked into other cycles, so it is limited to the load window and sel changes only in search phases.

## Park line and charge dump

Parking the cascode's source at its own gate line moved vbp by 14 mV for one cell and about 100 mV for a set of 8, because each park dumps the node's charge into the line. The PU cells park at a separate vdd-referenced line (vpk, from cisar_park) and the PD cells at vcm. The park line still has about 40 kOhm of output resistance, so at ss_cold the first PU firing after an idle period differs from the tenth by 0.37 % (`cell_timing`), over the 0.2 % limit.

## Bias decoupling wired as off transistors

In the first bias, the MOS decoupling devices on vbn and vbp had their drain on the line and their gate on a rail, so the lines had almost no decoupling. They are now gate-on-line MOS capacitors.

## vcm headroom at ss_cold

The PMOS current source above the vcm replica ran out of headroom at ss_cold, and vcm fell to 0.716 V, below its 0.75 V floor. An lvt replica and follower bring it to 0.813 V (`cell_charge`, ss_cold).

## d_cosim time reversal

With a 10 ps model delay, Icarus reported a time reversal at almost every injection edge, because the analog solver's retried step landed a few ps behind the event that Icarus had already taken. A 300 ps delay, about one kit gate, removed every reversal.

## Sequencer counter stepping twice in one edge

In the whole-converter deck at tt, the sequencer as transistors lost cycles: its cycle counter went from 7 to 4 in the reset search (trapezoidal integration) or from 3 to 1 in the fine search (gear), so the fine search ran late and done rose after 81 cycles. The counter flip-flops took their new state and then the next one within the same clock edge. The deck's default charge tolerance (chgtol, 10 fC) is larger than the whole charge swing of a kit gate's node, so the time step was never cut at digital edges, and ngspice stepped 0.3 to 0.5 ns across each clock edge. In the same runs, prst once rose with the clock edge instead of 3.5 ns after it, which no path in the netlist allows, and the latch missed that decision. For a while the state register took its next value through a kit delay gate on each input, and the whole-converter decks used gear integration with chgtol = 1 fC.

The eight delay gates have been removed again, and the state register takes state_next directly. They hid a solver artefact rather than a hold violation: a flip-flop that takes two states in one edge is what a time step too long for its internal nodes produces, and the gate-level simulation, which gives every gate the same delay, could never show whether the fix was needed. Hold is checked by the flow's static timing at the slow and fast corners. The whole-converter decks are to run the sequencer's gate netlist in d_cosim, as the test-mode deck already does, so that only the supply-current figure needs the sequencer as transistors. That figure must come at the project's one solver setting in signoff's `[spice] options`, never at the default charge tolerance.

Without the delay gates, seq_smoke at tt (schematic, sequencer outputs loaded as in the converter) kept the counter right at both settings tried, and done rose in cycle 78:

| setting | done_cycle | i_seq_ua | CPU |
|---|---|---|---|
| default tolerances | 78 | 3.94 | 7.7 to 8.6 min |
| chgtol = 1e-16 | 78 | 3.80 | 16.5 to 20.1 min |

All are runs of the deck that `signoff sim` wrote, each on one thread with other jobs sharing the machine, which spreads the CPU times. The sequencer's current moves by 3.5 % with the charge tolerance, so the setting chosen for the cells bears on this row too. The double step was seen in the whole-converter deck, whose analog nodes steer the time step differently, so these two runs show only that the sequencer alone counts right.

The right done cycle does not mean the right code. The same deck with the code read after done, against the RTL and the gate netlist in Icarus with the same cmp edges, gave:

| cmp decisions | RTL and gates | default tolerances | chgtol = 1e-16 |
|---|---|---|---|
| default file (six coarse steps) | 316 | 240 | 316 |
| cmp high in cycles 44 to 63 and from 66 on | 92 | 80 | 92 |

At the default charge tolerance the sequencer as transistors ends 76 LSB low in the first case and 12 LSB low in the second, while the counter and done stay on time. The second pattern changes cmp inside a 32 LSB step, which the latch never does, and serves only as a second known answer. A replay in the supply-current bench must therefore be checked by its code as well as its done cycle, and the bench needs the tight setting.

## Test-mode readback at ss_cold

With the sequencer in d_cosim, test code 530 read 1023 at ss_cold, so the coarse search never saw vs above the trip point. The cause is not found yet.

## Whole-converter solver settings

CI's run of the whole sign-off has 120 minutes, and with gear integration and a 1 fC charge tolerance one conversion run took about an hour with seven runs at once (the first 4 us of the tt deck took 26 minutes: 10,535 accepted and 4,289 rejected time points, 62,749 iterations). Nine conversion and nine test-mode runs could not finish in time. Measured on the schematic, in runs by hand of the decks that `signoff sim` wrote (the sequencer and netlist of ac62028), on the first 4 us of the tt deck at 320 mV, with five or six runs sharing the machine; the other figures in this note and the next two come from such runs too, except those named CI b5f25fc:

| setting | accepted / rejected points | iterations | minutes |
|---|---|---|---|
| gear, chgtol 1 fC | 10,535 / 4,289 | 62,749 | 26.1 |
| gear, chgtol 1 fC, bypass | 10,523 / 4,302 | 62,397 | 16.2 |
| gear, chgtol 1 fC, no replica DAC | 10,322 / 4,220 | 61,498 | 19.6 |
| gear, default chgtol | 3,729 / 1,272 | 24,463 | 10.1 |
| trapezoidal, default chgtol | 2,574 / 303 | 16,613 | 6.9 |

A 0.5 ns step limit (trapezoidal or gear) was slower still: neither had finished the whole deck after 39 minutes. The whole tt deck at 320 mV with trapezoidal integration and the default tolerances took 23.6 minutes and finished in 78 cycles (t_conv 9.75 us, 15.9 uA), so the hold delay then in the sequencer's state register kept the counter right without the tight charge tolerance. Its code, though, was 519 against an ideal 533 from a replica full scale of 615 mV, where the trim search at 27 C sets 640 mV. With gear integration at the default charge tolerance, an earlier tt run of the same replica gave 637 mV. The replica DAC's charge per firing thus moves by about 4% with the integration method at the deck's 5 ns step, so a code from these runs is good to about 15 LSB, not to the 3 LSB of the row. In CI b5f25fc with that setting, the ff_hot conversions went wrong: at 320 mV done never rose, and at 630 mV the code was 66 against an ideal 832, while the test-mode runs at ff_hot, with the same analog part and the sequencer in d_cosim, finished in 79 cycles. The sequencer as transistors is therefore suspected at ff_hot under this integration method. A rerun of the ff_hot 320 mV deck that saved the strobes showed the whole sequence on time, six coarse firings and the closing decision at cycle 77, but done stayed at 9 mV. In most cycles prst rose 2.4 ns after the clock's midpoint; in some it rose about 0.1 ns before it, the symptom once seen at tt before the hold fix. The same deck with gear integration at the default charge tolerance also ended without done, with 7 of its 53 prst pulses rising just before the clock's midpoint, so the fault is not one of trapezoidal integration alone. The cause is not found yet, and conversion_rate is open at ff_hot. Both whole-converter decks now use trapezoidal integration at the default tolerances so that CI finishes, and main_typical stays open until a deck is both accurate and fast enough: a smaller replica in its own short run, or the full-scale measurement moved to a command bench, are the next steps.

## Start too soon after reset

To shorten the whole-converter runs, the start pulse was moved from 2 us to 1 us, 0.5 us after reset is released. With trapezoidal integration the tt conversion at 320 mV then read 389 against 519 with the start at 2 us, and at ff_hot 10 mV done never rose. The cause was not found in the time left; the start stays at 2 us, as in the earlier runs that finished in 78 cycles (79 in test mode). The conversion window in both decks now follows t_start through .csparam, and each run stops 10.2 us after the start.
