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

Parking the cascode's source at its own gate line moved vbp by 14 mV for one cell and about 100 mV for a set of 8, because each park dumps the node's charge into the line. The cells park at separate lines from cisar_park (vpku and vpkd, see park levels that track the end of a firing). The first PU line had about 40 kOhm of output resistance, so at ss_cold the first PU firing after an idle period differed from the tenth by 0.37 % (`cell_timing`), over the 0.2 % limit.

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

This note describes the whole-converter decks before the solver study of the next note, whose setting replaces the one chosen here.

CI's run of the whole sign-off has 120 minutes, and with gear integration and a 1 fC charge tolerance one conversion run took about an hour with seven runs at once (the first 4 us of the tt deck took 26 minutes: 10,535 accepted and 4,289 rejected time points, 62,749 iterations). Nine conversion and nine test-mode runs could not finish in time. Measured on the schematic, in runs by hand of the decks that `signoff sim` wrote (the sequencer and netlist of ac62028), on the first 4 us of the tt deck at 320 mV, with five or six runs sharing the machine; the other figures in this note and the next two come from such runs too, except those named CI b5f25fc:

| setting | accepted / rejected points | iterations | minutes |
|---|---|---|---|
| gear, chgtol 1 fC | 10,535 / 4,289 | 62,749 | 26.1 |
| gear, chgtol 1 fC, bypass | 10,523 / 4,302 | 62,397 | 16.2 |
| gear, chgtol 1 fC, no replica DAC | 10,322 / 4,220 | 61,498 | 19.6 |
| gear, default chgtol | 3,729 / 1,272 | 24,463 | 10.1 |
| trapezoidal, default chgtol | 2,574 / 303 | 16,613 | 6.9 |

A 0.5 ns step limit (trapezoidal or gear) was slower still: neither had finished the whole deck after 39 minutes. The whole tt deck at 320 mV with trapezoidal integration and the default tolerances took 23.6 minutes and finished in 78 cycles (t_conv 9.75 us, 15.9 uA), so the hold delay then in the sequencer's state register kept the counter right without the tight charge tolerance. Its code, though, was 519 against an ideal 533 from a replica full scale of 615 mV, where the trim search at 27 C sets 640 mV. With gear integration at the default charge tolerance, an earlier tt run of the same replica gave 637 mV. The replica DAC's charge per firing thus moves by about 4% with the integration method at the deck's 5 ns step, so a code from these runs is good to about 15 LSB, not to the 3 LSB of the row. In CI b5f25fc with that setting, the ff_hot conversions went wrong: at 320 mV done never rose, and at 630 mV the code was 66 against an ideal 832, while the test-mode runs at ff_hot, with the same analog part and the sequencer in d_cosim, finished in 79 cycles. The sequencer as transistors is therefore suspected at ff_hot under this integration method. A rerun of the ff_hot 320 mV deck that saved the strobes showed the whole sequence on time, six coarse firings and the closing decision at cycle 77, but done stayed at 9 mV. In most cycles prst rose 2.4 ns after the clock's midpoint; in some it rose about 0.1 ns before it, the symptom once seen at tt before the hold fix. The same deck with gear integration at the default charge tolerance also ended without done, with 7 of its 53 prst pulses rising just before the clock's midpoint, so the fault is not one of trapezoidal integration alone. The cause is not found yet, and conversion_rate is open at ff_hot. Both whole-converter decks now use trapezoidal integration at the default tolerances so that CI finishes, and main_typical stays open until a deck is both accurate and fast enough: a smaller replica in its own short run, or the full-scale measurement moved to a command bench, are the next steps.

## Charge per firing against the solver setting

The default charge tolerance (chgtol, 10 fC) is larger than a whole firing, so the truncation-error control never shortened a step inside a cell and the charge followed the step limit instead. The DAC-only decks moved by 2 to 4 % between a 0.5 ns and a 1 ns limit, more than the 3 LSB of a conversion. Every bench in which a cell fires now uses one setting: trapezoidal integration with reltol = 1e-4 and chgtol = 1e-15, given once in signoff's `[spice] options`, and a step limit of 2 ns in the deck's `tran` line.

The setting was chosen on the charge of a whole set, as the converter sees it: the step at the floating PUF and PDF nodes over the last nine of ten full firings (`benches/solver.sp`, tt, schematic), against a tight reference (gear, chgtol 1e-17, 0.1 ns step). With the steering gates in cisar_steer and the trim table of this stop, the reference gives 33.938 mV (PUF) and 34.923 mV (PDF) per firing, and the chosen setting is 0.043 % and 0.009 % off. The other rows of the table are runs by hand of the same deck with the previous trim table, against its reference of 32.556 and 31.027 mV.

| setting | step limit | PUF | PDF |
|---|---|---|---|
| trapezoidal, reltol 1e-4, chgtol 1e-15 (chosen) | 2 ns | +0.043 % | +0.009 % |
| trapezoidal, reltol 1e-4, chgtol 1e-16 | 2 ns | +0.007 % | +0.087 % |
| gear, reltol 1e-3, chgtol 1e-15 | 1 ns | -0.11 % | +0.33 % |
| gear, default tolerances | 2 ns | +0.43 % | +1.49 % |
| gear, default tolerances | 1 ns | +0.97 % | +0.75 % |
| gear, default tolerances | 0.5 ns | +1.73 % | +5.72 % |

The chosen figures are from `signoff sim` of the bench `solver`, which CI runs with the rows solver_puf and solver_pdf (0.1 %). With the earlier per-cell gates, trapezoidal integration at reltol 1e-4 and chgtol 1e-16 gave +0.12 % and +0.15 % at a 5 ns limit, +0.02 % and +0.07 % at 2 ns and -0.02 % and +0.04 % at 1 ns, so the limit of 2 ns is part of the setting. Device bypass (`bypass=1`) halved the time of that run but moved the PUF charge by -0.45 %, and a charge tolerance of 1e-17 or trtol = 1 at a 5 ns limit did no better than the 2 ns limit alone. Between chgtol 1e-15 and 1e-16 the charge moved by 0.07 % at most, while a whole-converter run took about 40 % fewer time points at 1e-15 (next note).

The reference itself is settled. One PU and one PD cell firing into 500 fF floating nodes (per-cell gates, tt) gave 2.6807 and 2.6527 fC per firing at a 0.1 ns step and 2.6797 and 2.6519 fC at 10 ps. Charge measured as the integral of a holding source's current is not a fair measure under gear integration, because gear's source current does not sum to the charge under the trapezoidal rule of `meas integ`. Such a measurement put the same 0.1 ns reference 2.4 % off for the PD cell, which the floating-node steps do not show.

## Time points of the whole converter

With the tight charge tolerance the first whole-converter deck (sequencer in d_cosim) did not finish a 10 us conversion in 30 minutes. Its accepted time points, taken from a run of the first 2.5 us at tt (clock from 1.5 us), sat almost all in the 4 ns after each clock edge, about 500 points for each edge against 8 for each 2 ns step between edges. The cause was the strobe delay: eight kit delay gates in a chain, whose sixteen staggered transitions each cost about 30 points at chgtol 1e-15, and the buffers that stand in for the sequencer's input and output cells, two transitions each. Three changes cut the accepted points of the same window from 10,142 to 4,020 (205 s and 52 s of CPU, both runs by hand of the deck that `signoff sim` wrote, with other runs on the machine):

- The delay is an RC (0.35 um poly of 64 um and a 5 by 5 um MIM) between a buffer and two inverters. A lone chain of four of each kind of stage took 4,508 points (delay gates) against 1,691 (RC) for 1 us of clock, and the RC draws 1.1 uA against 1.4 uA. It gives 2.7 ns at tt, 4.2 ns at ss_cold and 2.2 ns at ff_hot, where the chain gave 3.1, 2.3 and 2.3 ns.
- The sequencer's gate netlist runs in d_cosim inside a wrapper with every pin inverted (`rtl/tb/cisar_seq_cosim.sv`), so each stand-in cell is one kit inverter instead of a buffer.
- chgtol is 1e-15 rather than 1e-16 (previous note).

The bench clock starts four cycles before the start pulse, so the 1.5 us of idle before it costs about 1,000 points instead of 12 edges' worth.

## Bench pixel dropped before the start

With the bench clock held until four cycles before the start pulse, the first runs of the d_cosim deck read code 1 at 320 mV (tt, schematic): the pixel source had already dropped by 1 us into the run. The sequencer's outputs stay undefined in d_cosim until its reset is taken, the bridge drives them to half the supply, and the kit inverter behind tx put just over half the supply on tx, which the bench pixel took as a transfer pulse. The bench pixel now counts tx only after the start pulse.

## Start too soon after reset

To shorten the whole-converter runs, the start pulse was moved from 2 us to 1 us, 0.5 us after reset is released. With trapezoidal integration the tt conversion at 320 mV then read 389 against 519 with the start at 2 us, and at ff_hot 10 mV done never rose. The cause was not found in the time left; the start stays at 2 us, as in the earlier runs that finished in 78 cycles (79 in test mode). The conversion window in both decks now follows t_start through .csparam, and each run stops 10.2 us after the start.

## Ideal load on vs in the DAC benches

The DAC benches (`dac_steps` through the trim search, `fsdrift`, `droop`) loaded vs with an ideal 15 fF and a lone AZ T-switch, where the converter has the comparator's 6/4 input pair, its AZ T-switch and the pout reset switch. The comparator adds enough capacitance to vs that the gain from pix to vs fell from 0.598 to 0.541 at the codes that each trim search chose (`trim`, tt), close to the 0.545 of the whole-converter runs. The benches now hold `cisar_comparator` on vs, with AZ closing pout onto vs and vr onto the reference node as in the converter, so vs starts from the AZ level (1.057 V at tt) instead of vcm. With the codes of the trim table (62, 63 and 65 at tt), the DAC-only deck `benches/fullscale.sp` and `fsdrift` at 27 C both read a full scale of 629.3 mV at tt, where the trim search with the ideal load had set 640 mV. The trim search at tt now chooses cal_puc 65, cal_puf 67 and cal_pdf 70 (LSB 625.6 uV, PDF/PUF 0.997, PUC/PUF 63.56). With the table's codes, `fsdrift` at tt gives 599.4 mV at -40 C and 737.0 mV at 125 C, a drift of 17.1 % against 16.6 % with the ideal load. All figures are from the schematic.

prst is held high from the release to the end of the run, so pout is at its reset level during every firing and at every measurement point. With a pulse per cycle, pout would swing between firings with the residue and move vs through the input pair's gate-drain capacitance, so the steps measured between firings would depend on where vs is against the trip point.

The full scale depends on the step limit, because the default charge tolerance leaves the charge per firing to it. The same `fullscale.sp` run at tt gave 629.3 mV with a 0.5 ns limit and 615.3 mV with 1 ns, so the deck keeps the trim search's 0.5 ns. It then takes 132 s at tt (8,300 accepted points, most of the time in device evaluation of the 24 cells), which is longer than the minute the conversion bench can afford for it.

## Trim figures against the comparator's input capacitance

With the comparator on vs, the capacitance of vs depends on vs. In `fullscale.sp` at tt with the table's codes, the 16 PUC steps at vs are 22.21, 22.03 and 21.88 mV at first (vs about 0.71 V, the input device off), fall to 20.99 mV about 0.1 V below the trip point, and rise again to 21.59 mV at the last step. The trim search measures its PUF, PDF and PUC steps at the start of that range, far below the trip point, and divides the PUF step by the gain averaged over the whole 640 mV. It therefore counts the LSB about 3 % larger than the average over the range. At the codes that the search chose (65, 67 and 70), `fullscale.sp` reads 618.7 mV at tt, where the search's own figures (625.6 uV and 63.56) give 636 mV. With the ideal load the two agreed within 0.2 % (639.8 mV from the search's figures, 638.7 mV from `fsdrift` at 27 C).

The full-scale deck is not affected in the same way. Its pixel step and its 16 PUC steps cover the same range of vs, and the converter balances charge at the trip point, so the nonlinear part of the capacitance cancels in the ratio. The trim search needs figures of the same kind: the LSB from the full scale over 1024 rather than from a local PUF step, and the PUC/PUF and PDF/PUF ratios from steps taken over the same interval of vs.

## Steering gates per select group

The steering and reset gates are built once per select group, in cisar_steer_up and cisar_steer_dn, and drive the gates of that group's cells, so the cells keep only Ccic, Mrst, M1, M1d, M2, M2d, Mpk and Mpkd. The logic is that of the per-cell gates: gt and gd from a NAND3 of inj, its delayed copy inj_d and sel (or sel_b), rst from a NOR of inj and inj_d, and in the PU steer rst_b for the PMOS reset.

A first steer had output gates of four fingers, sized for a group of four cells and its wire, and every group used it. In a hand-run copy of `cell_charge` at tt (gear, chgtol 1e-17, reltol 1e-5, 5 ps step, schematic), the PD charge per cell of a one-cell group and of a four-cell group then differed by 0.75 %. The PD charge follows the edge rate at the reset and park gates, because the share of those switches' channel charge that stays on i_cap and t when they open depends on it. The steer is now sized for one cell and instantiated with m equal to its group's size (1, 1, 2 or 4), so every cell's gates see the same edges. The output gates are 0.55 um wide in the PU steer and 0.84 um in the PD steer, which makes up for the 0.6 fF of group wire per cell.

The charge per firing of the old and the new cells, from the same hand-run copy of `cell_charge` at tt, with the same strobe:

| point | PU out (V) | PU before (fC) | PU after (fC) | change | PD out (V) | PD before (fC) | PD after (fC) | change |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.058 | 2.6936 | 2.6907 | -0.105 % | 1.800 | 2.6726 | 2.6758 | +0.119 % |
| 1 | 0.206 | 2.6906 | 2.6878 | -0.106 % | 1.697 | 2.6635 | 2.6666 | +0.118 % |
| 2 | 0.355 | 2.6875 | 2.6847 | -0.106 % | 1.593 | 2.6542 | 2.6573 | +0.118 % |
| 3 | 0.503 | 2.6841 | 2.6813 | -0.106 % | 1.490 | 2.6447 | 2.6479 | +0.119 % |
| 4 | 0.651 | 2.6804 | 2.6776 | -0.106 % | 1.387 | 2.6351 | 2.6382 | +0.119 % |
| 5 | 0.800 | 2.6763 | 2.6735 | -0.105 % | 1.283 | 2.6251 | 2.6282 | +0.119 % |
| 6 | 0.948 | 2.6715 | 2.6688 | -0.103 % | 1.180 | 2.6149 | 2.6180 | +0.119 % |

At this setting pu_flat is 0.82 % and pd_flat 2.18 %, before and after alike.

A 0.1 ns step is not fine enough for this comparison. The gate edges at the cells are 30 to 100 ps long, and in a copy of `cell_charge` reduced to one point (PU out at 0.5 V, PD out at 1.5 V, second firing, old cells, tt), gear with chgtol 1e-16 and reltol 1e-4 gave 2.679 fC (PU) and 2.706 fC (PD) at a 0.1 ns step, against 2.683 fC and 2.643 fC at 10 ps. At 5 ps the same point gave 2.684 fC and 2.643 fC, so the figures above are settled to about 0.02 %. A convergence study of the charge per firing needs steps well under 0.1 ns, and a reference at 0.1 ns would be about 2.4 % off for the PD cell.

With signoff's present solver setting (`signoff sim`, tt, schematic), the two benches moved more than at the reference, because ngspice's default charge tolerance leaves the charge to where the time steps fall:

| figure | before | after |
|---|---|---|
| cell_charge q_pu_fc | 2.5872 | 2.6152 |
| cell_charge q_pd_fc | 2.8461 | 2.9118 |
| cell_charge pu_flat_pct | 0.857 | 0.826 |
| cell_charge pd_flat_pct | 1.989 | 1.869 |
| cell_timing q_set_pu_fc | 21.852 | 21.809 |
| cell_timing q_set_pd_fc | 20.799 | 21.257 |
| cell_timing first_pu_pct | 0.172 | 0.223 |
| cell_timing first_pd_pct | 0.067 | 0.247 |
| cell_timing late_pu_pct | 0.040 | 0.025 |
| cell_timing late_pd_pct | 0.385 | 0.233 |

At a tight setting the change hardly moves the cell_timing figures. A hand-run copy of `cell_timing` at tt with gear, chgtol 1e-17, reltol 1e-5 and a 20 ps step (schematic) gave:

| figure | before | after |
|---|---|---|
| q_set_pu_fc | 21.403 | 21.378 |
| q_set_pd_fc | 20.831 | 20.835 |
| first_pu_pct | 0.228 | 0.226 |
| first_pd_pct | 0.093 | 0.093 |
| late_pu_pct | 0.0007 | 0.0007 |
| late_pd_pct | 0.0011 | 0.0011 |

So cell_first_pu was already over its 0.2 % limit at tt before the change, and the miss of cell_first_pd at tt with the present setting comes from the solver. This deck took 17 minutes with the steers and 38 minutes with the per-cell gates, each on one thread of the shared machine.

The droop bench at ff_hot after the change gave 43.9 LSB on vs, 33.6 mV on PUC, 3.0 mV on PUF and 1.7 mV on PDF (`signoff sim`, schematic), the same vs droop as CI b5f25fc.

cisar_dac held 816 MOS instances before (845 transistors counting m, 30 of them in the park device) and 504 after (829 counting m), counted in the netlist that ngspice's `listing expand` flattens from cisar_dac and its cells. The 16 fewer transistors are the PD cells' rst_b inverters, which drove nothing. The group wire and the wider output gates add about 1 fF to each switching gate line per cell, which comes to about 0.2 uA of supply current at 100 kS/s with 36 set firings per conversion (an estimate, not a run).

## Trim figures defined as the converter counts them

The converter's code is 32 + 64 k + F. It counts every PUC firing as exactly 64 fine steps and every PDF cell as exactly one PUF cell down, and it balances charge at the comparator's trip point. The trim search used to measure one PUF, PDF and PUC step each about 0.35 V below the trip point, where the comparator's input pair is off and the steps are largest, and it took the LSB as the PUF cell step over the gain averaged across the whole 640 mV. Neither its ratios nor its LSB were the quantities the converter depends on, so at the codes it chose (65, 67 and 70 at tt) `fullscale.sp` read 618.7 mV where the search reported 625.6 uV per LSB.

`dac_steps.sp` now samples vs and pix, and `trim_search.py` computes the figures below from those samples. After the AZ release the TG opens and every firing uses all 8 cells of its set.

| figure | definition |
|---|---|
| puc_ratio | 64 times the vs step of one PUC firing over the vs step of 8 PUF firings |
| pdf_ratio | the vs step of 8 PDF firings (downward) over the same 8 PUF firings (upward) |
| lsb_in_uv | the full scale over 1024, where the full scale is the vs span of 16 PUC firings divided by the gain from pix to vs |
| gain_a | vs step over pix step for a 640 mV pixel step with the TG on |

Four PDF firings first take vs 32 LSB below its AZ level, as the centring does. The 8 PUF, 8 PDF and single PUC firings then all span the same 64 LSB, from 32 LSB below to 32 LSB above the trip point, which is where the fine search works. Because both steps of a ratio cover the same interval of vs, the nonlinear input capacitance of the comparator cancels in it. The pixel step and the 16 PUC firings that follow span the vs range of a full-scale conversion (from 992 LSB below the trip point to 32 LSB above it). `fullscale.sp` and `fsdrift.sp` use the same sequence and the same full-scale definition, and `droop.sp` measures its 8 us from the second opening of the TG.

With these definitions the trim search at tt (`signoff sim` of the `trim` bench, schematic) chooses cal_puc 54, cal_puf 53 and cal_pdf 36, where it reads an LSB of 625.97 uV, a PDF/PUF ratio of 1.0018, a PUC/PUF ratio of 64.20 and a gain of 0.5498. `fullscale.sp` at tt with those codes in a scratch copy of the trim table reads 640.99 mV (gain 0.5498). Its run at the search's previous point (53, 51 and 35) read 643.84 mV, which is the search's 628.73 uV times 1024, so the search and the full-scale deck now agree. Every figure in this paragraph and the next two comes from the schematic with signoff's solver setting and a 2 ns step limit.

The trim's single PUC firing leaves the PUC node one coarse step (about 40 mV) higher than in a conversion during the 16 later firings. In `fullscale.sp` at tt it peaks at 0.870 V with codes 65, 67 and 70 and at 0.910 V with 53, 51 and 35, against a budget of 0.92 V at 1.62 V, so the trim runs at ss and 1.62 V must be watched for it.

## PD charge falling at the bottom of the PDF range

The 8 PDF firings of the trim sequence are the 5th to 12th of the run, and their steps shrink as the PDF node falls. In `fullscale.sp` at tt with codes 65, 67 and 70, the PDF node's own step per firing falls from 30.85 mV to 29.62 mV as the node goes from 1.68 V to 1.43 V, and the 8th firing's vs step is 4.7 % smaller than the 1st. With codes 53, 51 and 35 the node reaches 1.371 V and the last firing is 15.5 % short. The PDF/PUF ratio of the trim search includes this roll-off, so cal_pdf at tt settles at 36, near the low end of its middle half, where the smaller C_cal makes the node swing further still. The PD cell needs more headroom below vdd (or PDF a larger C_cal with a larger C_inj) before the PDF code can sit in the middle of its range. The cause is in the PD cell and is not fixed yet.

With the tracking park (park levels that track the end of a firing) the PD cell gave 4 % less charge than the PU cell at tt, and the trim search at tt read a PDF/PUF ratio of 0.933 with every code at 64. Rn is now 785 um long instead of 730 um, which raises the PD charge by 12 % (`cell_temp`, tt: 3.05 fC against 2.83 fC for the PU cell), and the trim search at tt chooses cal_pdf 80 (`signoff sim` of the bench `trim`, tt). The roll-off itself is not fixed.

## Gain error of the converged conversion

With the converged solver setting, the sequencer in d_cosim and the trim table of this stop, the tt conversions read 17, 517 and 1013 at 10, 320 and 630 mV against ideal codes of 16.0, 511.6 and 1007.1 from the DAC-only full scale of 640.6 mV (`signoff sim` of the bench `conversion`, schematic). ss_cold at 320 mV reads 519 against 518.6. The tt error is about +1 LSB at the bottom and +5.5 to +5.9 LSB above mid-scale, so main_typical (3 LSB) is still missed. The converter counts each coarse firing as 64 fine steps, and the trim sets that ratio at the trip point, so the error means that the coarse firings of a conversion are worth about 1 % less, or the signal about 1 % more, than the DAC-only run shows. The code does not follow the solver: `make reference` (the same header and netlist, trapezoidal with chgtol 1e-16 and a 0.5 ns step limit, 101,483 accepted points) also reads 517 at 320 mV, against an ideal 512.1 from a full scale of 639.9 mV (4.9 LSB). The cause is not found yet. The DAC-only run holds pout at its reset level throughout, while in a conversion pout swings with the residue in every cycle, and the PDF charge falls as its node descends (previous notes), so those are the first suspects. At ff_hot 320 mV reads 394 against 414.1, because the PDF trim code sits at 0 and the full scale is 791 mV. A run by hand of the tt 320 mV deck that saved vs, vr and the DAC nodes (same header and netlist, 52,540 points) shows both searches settling about 1 mV below vr, the comparator's residual offset at vs, which the CDS cancels. It also shows the four PDF firings of the centring moving vs by 10.24 mV where the four PUF firings of the pre-shift moved it by 10.79 mV, with pout at -155 mV and +851 mV from its reset level before the two groups, so part of that difference may be pout's kick through the input pair. The next three notes give the causes that were found afterwards.

## Full scale read high through the PDF trim capacitor

The run by hand of the tt 320 mV deck, read against a run of `fullscale.sp` that saved the same nodes, shows the conversion's charge per PUC firing to be the same as the DAC-only run's within 0.2 %. Each PUC firing raises PUC by 33.71 mV (DAC-only) and 33.76 mV (conversion) at a fixed vs. The difference lies in the full-scale measurement itself. The twelve PDF firings of the trim sequence leave PDF at 1.39 V, and PDF then crept up by about 10 mV/us, 1.2 mV in each cycle of the 16 PUC firings. The open bits of cal_pdf were the cause. Their bottom plates float, and when PDF fell 0.41 V they followed it to about 0.4 V below vss, so their NMOS switches conducted from vss and pulled the plates, and with them PDF, back up. Through its unit capacitor PDF lifted vs by about 1.2 mV during the 16 firings, and the full scale read 0.37 % high. The same deck with the open bits left out (an ideal trim capacitor) keeps PDF within 0.1 mV from 3.5 us on, where the real one moved 3.1 mV, and with no trim firings before the pixel step the full-scale relation holds within 0.03 % (16 PUC steps of 352.02 mV at vs over a gain of 0.5509 give 638.98 mV, against 638.81 mV from the PUC steps at a fixed vs and the coupling of the floating pix). All runs are by hand of decks that `signoff sim` wrote (tt, schematic).

The conversion's own fine search can take PDF as low (fourteen firings at most), so the fault was not only in the bench. PDF now has its own trim capacitor, cisar_calcap_dn, whose bits switch their bottom plates to vdd with PMOS. PDF only falls from vdd, so an open plate only goes further below vdd, where its switch stays off. The droop bench at tt then read 0.108 mV on PDF against 0.180 mV before (`signoff sim`, schematic). At ff_hot, with the tracking park levels and the preset PUC and PUF plates, minimum switches let PDF droop 4.28 mV in 8 us through the subthreshold current of the open switches, against 3.07 mV with the PDF plates preset to vpc. The switches are now hvt and 0.5 um long, and PDF droops 0.94 mV (`signoff sim` of `droop` at ff_hot with the present trim table, schematic), still over its 0.26 mV row. The trim search was run again at every corner after these changes, and cal_puc, cal_puf and cal_pdf are 66, 67 and 82 at tt, 76, 80 and 121 at ss and 44, 41 and 20 at ff. These trim runs still had switches of minimum length. The longer switch keeps the drain junction and overlap that face the plates, so the trim was not run again for it.

## Charge per firing against the strobe driver

The conversion drives inj_puc, inj_puf and inj_pdf through the kit inverters that stand in for the sequencer's output cells (inv_1), and the DAC benches through inv_2. `fullscale.sp` at tt read 640.56 mV with inv_2 and 639.37 mV with inv_1, 0.19 %, because the steering gates switch the reset and park devices at a rate that follows the strobe's edge, and the share of their channel charge left on i_cap and t follows that rate (note on the steering gates). Each set's strobe now passes through a local pair of inv_2 in cisar_dac, and the same deck reads 641.02 mV (inv_1) and 641.10 mV (inv_2), 0.013 % apart (runs by hand, tt, schematic).

## Mid-scale error of the conversion

With the DAC-only full scale measured as above and the trim table of the previous stop, the tt conversion of the 320 mV deck still read about 4 LSB high (517 against 512.8 from 638.98 mV). Two causes are known, both estimated from the node voltages of the conversion and of the DAC-only run (tt, schematic).

- The pixel is sampled with pix driven and the search runs with pix floating, so the search balances the signal less the part of the vs drop that the floating pix follows (a fraction k = 0.2815 of it). The gain from pix to vs falls from 0.5509 over the whole range to 0.5413 over the upper half, because the comparator's input device adds capacitance to vs as vs nears the trip point. The code is therefore not linear in the signal. Scaled to the end points, a 320 mV signal reads about 1.6 LSB high and a 630 mV signal about 0.5 LSB high.
- The PDF steps of the fine search, near the trip point and with PDF between 1.76 V and 1.49 V, are 1.6 % larger than the PUF steps (2.73 mV against 2.685 mV of vs for eight cells), where the trim sets the ratio to 1.0018 from PDF firings between 1.68 V and 1.39 V, whose charge falls as the node descends (earlier note). Each conversion fires 60 to 70 PDF cells, so the code reads about 1 LSB high at every level.

The first is a property of the sampling network. A larger hold capacitor reduces k (2 pF gives 0.165 and about 0.9 LSB), but it lowers the full scale by 7 %, which the trim capacitors can only make up by lifting the PUC node past its headroom at 1.62 V, so it is not taken. The second goes with the PD cell's headroom and the range the trim sequence measures PDF over.

Attempts at main_typical, each at tt on the schematic:

| attempt | change | 320 mV reads | err_lsb |
|---|---|---|---|
| 1 | converged solver setting, sequencer in d_cosim (CI cc26280) | 517 against 511.6 | 5.45 |
| 2 | local strobe buffers and cisar_calcap_dn, before the trim was searched again (runs by hand) | 517 against 512.8 | 4.2 |
| 3 | the same with the tracking park levels, the preset PUC and PUF plates and the trim searched again (`signoff sim` of `conversion`) | 515 against 512.8 | 2.20 (met) |

In the last run the tt conversions read 17, 515 and 1009 at 10, 320 and 630 mV against 16.0, 512.8 and 1009.6 from a full scale of 639.0 mV, errors of 0.97, 2.20 and 0.58 LSB, so main_typical and the conversion row are met at tt. The mid-scale error is mostly the bend from the floating pix described above.

## First conversion after reset

The tt deck at 320 mV, with the strobe buffers and cisar_calcap_dn in the DAC and the trim table of the previous stop, read 517 with the start pulse at 2 us and 516 with it at 1 us, 0.5 us after reset is released (runs by hand of the deck that `signoff sim` wrote, tt, schematic, 52,815 and 52,107 accepted time points). The two agree within 1 LSB, so the earlier loss of 130 codes (note on the start too soon after reset) does not occur in this deck, and no wake-up time is needed at tt. The benches keep the start at 2 us. A start at 1 us saves no time points, because the bench clock only starts four cycles before the start pulse.

## Crossed corners

The locked corners pair the slow process with cold and high passives, and the fast process with hot and low passives. The shortest benches of the comparator, the sampling switch, the T-switch and the bias were also run once at crossings that the specification's range (1.62 to 1.98 V, -40 to 125 C) allows. Every figure in this note is from the schematic, in runs made by hand outside CI. Each run is the deck that `signoff sim signoff/cisar.toml BENCH --corner tt` wrote at commit 00973f8, copied to `build/cross/BENCH_CASE/` with its header edited (the fet corner files, the res/cap files, `.temp`, `vdd` and `trim_corner`) and run with `ngspice -b` beside signoff's `.spiceinit`. The same edit made for tt, ss_cold and ff_hot reproduces the figures that `signoff sim` prints at those corners, which are given for comparison. The offset run is the first mismatch sample (seed 1) that `signoff sim offset --samples 2` wrote, so it shows the offset of one sample and not the row's sigma.

| case | process | vdd (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 | 125 | high |
| ff_cold_1v62 | ff | 1.62 | -40 | low |
| ff_cold_1v62_rchigh | ff | 1.62 | -40 | high |
| ss_rclow_27, ss_rclow_cold, ss_rclow_hot | ss | 1.62 | 27, -40, 125 | low |
| ff_rchigh_27, ff_rchigh_cold, ff_rchigh_hot | ff | 1.98 | 27, -40, 125 | high |

| case | R_on (kOhm) | settling (LSB) | injection (LSB) | cmp_step all_right | trip point (mV) | PM (deg) | noise (uV) | vcm (V) | vpc (V) | vos, seed 1 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | 40 | 0.25 | 0.5 | 1 | | 60 min | 400 | 0.75 to 0.95 | 0.25 to 0.36 | |
| tt | 10.1 | 0.0002 | 0.002 | 1 | -1.58 | 89.1 | 257 | 0.888 | 0.328 | -1.46 |
| ss_cold | 25.7 | 0.0002 | 0.008 | 1 | 0.06 | 69.7 | 212 | 0.813 | 0.348 | 0.16 |
| ff_hot | 5.0 | 0.0010 | 0.021 | 1 | -4.55 | 103.5 | 339 | 0.838 | 0.310 | -4.35 |
| ss_hot | 16.0 | 0.0011 | 0.004 | 1 | -0.81 | 89.4 | 305 | 0.873 | **0.383** | -0.64 |
| ff_cold_1v62 | 11.3 | 0.0002 | 0.026 | 1 | -1.45 | 67.3 | 233 | 0.756 | 0.280 | -1.40 |
| ff_cold_1v62_rchigh | 11.3 | 0.0002 | 0.020 | 1 | -0.58 | 67.5 | 210 | 0.861 | **0.372** | -0.48 |
| ss_rclow_27 | 19.1 | 0.0002 | 0.004 | 1 | -1.09 | 68.8 | 272 | **0.725** | 0.271 | -1.02 |
| ss_rclow_cold | 25.7 | 0.0002 | 0.009 | 1 | -0.54 | 69.7 | 235 | **0.706** | 0.262 | -0.48 |
| ss_rclow_hot | 16.0 | 0.0011 | 0.004 | 1 | -2.18 | 89.0 | 329 | 0.763 | 0.289 | -2.07 |
| ff_rchigh_27 | 4.5 | 0.0002 | 0.004 | 1 | -1.58 | 103.3 | 247 | **1.054** | **0.386** | -1.43 |
| ff_rchigh_cold | 4.1 | 0.0002 | 0.001 | 1 | -1.11 | 99.2 | 209 | **1.025** | **0.374** | -0.97 |
| ff_rchigh_hot | 5.0 | 0.0010 | 0.018 | 1 | -2.34 | 102.9 | 319 | **1.110** | **0.411** | -2.08 |

The comparator, the sampling switch and the T-switch meet every row at every crossing. The trip point is the comparator's offset at vs without mismatch from `cmp_step`, and the CDS cancels it. With the 2 uA preamp tail of that commit, the phase margin was lowest at ff_cold_1v62 (67.3 deg), under the 70 deg target but above the 60 deg limit, like ss_cold. It was not set by the AZ T-switches, because doubling every T-switch width in a copy of that run moved it by 0.04 deg. It was set by the vr side of the auto-zero, where C_R is charged from pref's diode-connected load and vr drives the preamp's other input. In copies of the same run, C_R at 8 by 8 um gave 82.1 deg, at 33 by 33 um 61.0 deg, and vr held by a source 88.8 deg. C_R is unchanged, because the margin is met and C_R matches the capacitance of vs, so that the AZ switch charge and the droop stay common to both preamp inputs. The comparator benches take vcm from an ideal 0.85 V source. With that source set to the bias's extremes (0.706 V in ss_rclow_cold, 0.725 V in ss_rclow_27, 1.054 V in ff_rchigh_27 and 1.110 V in ff_rchigh_hot), `cmp_step` still decided all four cases right, and the trip point did not move by 0.01 mV, because vcm reaches only the middle nodes of the open T-switches.

The bias misses its rows at the crossings in bold. vcm and vpc are each about I_REF times a res_high_po resistor, and the V_GS terms in their replica and follower cancel. The resistor's sheet corners are +14 % and -15 %, and its temperature coefficient (+0.05 %/K) adds +5 % at 125 C and -3 % at -40 C. At the locked corners the temperature works against the resistor corner (high resistors with cold, low resistors with hot), and at the crossings it does not. The high sheet corner alone (+14 %) is more than the 7 % of room above vcm's 0.888 V, and the low one (-15 %) takes nearly all of the 16 % below it, so vcm misses in five of the seven cases whose passives are crossed against the process. In ss_rclow_hot the hot coefficient offsets the low corner. In ff_cold_1v62_rchigh vcm stays inside only because the PMOS source of its replica current has 0.13 V across it at 1.62 V and delivers about 15 % less than I_REF (the replica's resistor node at 0.890 V against 1.047 V in ff_rchigh_cold, from an operating point of the same decks). vpc misses at ss_hot and in every ff case with high passives. A level set by a resistor ratio or by vdd rather than by I_REF times one resistor would not follow the sheet corner. cisar_bias is unchanged. The ss_hot case can be shown at a locked corner, so the row bias_vpc_slow_hot reads vpc at ss_cold with the temperature at 125 C (0.383 V in `signoff sim` of `cell_charge`), and it stands in `signoff/pending`. The passive crossings cannot be shown at a locked corner, because each locked corner ties its passives to its process.

The same runs of `cell_charge` also print the cells' flatness, which is open at every locked corner. It is worst with low passives at ss (pu_flat 1.30 % and pd_flat 3.88 % at ss_rclow_hot) and best with high passives at ff (0.52 % and 1.39 % at ff_rchigh_cold).

Leakage into the floating side was checked with a DC deck of the open T-switch and the open sampling switch on the same headers (gmin 1e-15). The T-switch's b was swept from 0.3 V to vdd with a and mid held at 0.33 V, 0.85 V or vdd. Its worst leakage is 8.0 pA at ff_hot and ff_rchigh_hot, 7.6 pA at ss_hot and ss_rclow_hot, and under 0.05 pA at tt and ff_cold_1v62, all within the 20 pA budget. The sampling switch leaks 21.8 pA at pix at 125 C at either process, whatever the levels of col and pix, so that current is the junctions' and not the channels'. pix is not one of the budgeted floating nodes. Over 8 us on its 1.22 pF (`noise`, tt) that current moves pix by 0.14 mV, or about 0.2 LSB at vs.

The cells were run at the two process and temperature crossings later, on the flipped-follower park, the transmission-gate PU park switch and the trim table searched for them (`signoff sim` of `cell_charge` and `cell_timing` with `--corner ss_cold --at temp=125` and with `--corner ff_hot --at temp=-40 --at vdd=1.62`, schematic):

| case | q_pu_fc | q_pd_fc | pu_flat (%) | pd_flat (%) | first_pu (%) | first_pd (%) | late_pu (%) | i_bias_park_ua |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 3.33 | 4.21 | 1.00 | 2.01 | 0.131 | 0.018 | 0.001 | 6.99 |
| ff_cold_1v62 | 2.34 | 2.25 | 0.74 | 2.09 | 0.213 | 0.074 | 0.000 | 7.22 |

Both cell types fire at both crossings, the late charge stays far under its 0.2 % limit, and the flatness and first-firing figures miss by about as much as at the locked corners (pending list). The PD charge at ss_hot (4.2 fC) lies above the plan's 2.5 to 3.5 fC, which the trim at 27 C does not see, so it adds to the full-scale drift rather than to a trim code at its end.

The offset row's 30 samples were also run at tt with 1.98 V and 125 C (`signoff sim signoff/cisar.toml offset --corner tt --at temp=125 --at vdd=1.98 --samples 30`, schematic). With the 2 uA preamp tail, sigma was 0.613 mV, over the 0.5 mV limit as at ff_hot (0.691 mV). With the 3 uA tail it was 0.418 mV (preamp offset at 125 C, below), and with the PMOS-input latch it is 0.378 mV (comparator decision against the strobe delay, below). The 3 uA tail also moves the comparator's figures in the table above: at ss_hot the phase margin is 85.7 deg and the noise estimate 297 uV, at ff_cold_1v62 80.8 deg and 235 uV, and cmp_step decides right at both (`signoff sim` of `stability`, `noise` and `cmp_step` with `--corner ss_cold --at temp=125` and `--corner ff_hot --at temp=-40 --at vdd=1.62`, schematic).

## Park levels that track the end of a firing

Every firing first carries the cascode's source t from its park level to the level at which the firing ends, and the charge that t keeps (about 1.2 fF times that difference) never reaches the node. In the first circuit the PU cells parked at a PMOS V_SG below vdd, which rose 0.31 V from -40 to 125 C at tt while the end level stayed within 13 mV, and the PD cells parked at vcm, 0.56 V above their end level. `cell_temp` at tt (the first circuit, with the bench's park ports set back to vpk and vcm) read a PU charge change of -3.5 % at -40 C and +15.3 % at 125 C, and a PD change of +0.7 % and -0.3 %. `fsdrift` read a full-scale drift of 15.9 % at tt and 24.8 % at ff_hot, with the PDF/PUF ratio moving by +6.8 % and -21.2 % at tt.

cisar_park now sets vpku about 0.46 V below the PU end level and vpkd about 0.50 V above the PD end level. Each line is a res_high_po drop from its rail at 250 nA, set against the V_GS difference of two lvt devices at a 36:1 current density, and buffered by an lvt follower with 500 nA of bias and 1 pF of MIM. The PU follower sinks and the PD follower sources the charge that the cells return at each park. The followers are now flipped voltage followers (next note). The currents come from a copy of the vbp branch of cisar_bias, so every level derives from I_REF. The PD cells no longer load vcm.

With the new park, the longer Rn (PD charge falling at the bottom of the PDF range) and the regenerated trim table, `cell_temp` reads a PU change of 5.1 % at tt, 10.4 % at ss_cold and 7.6 % at ff_hot and a PD change of 0.50, 0.93 and 0.71 %. `fsdrift` reads a full-scale drift of 5.09 % at tt, 10.78 % at ss_cold and 8.89 % at ff_hot, the PDF/PUF ratio moves by 4.26, 9.30 and 8.52 % and the PUC/PUF ratio by 0.44, 0.15 and 0.74 % (each `signoff sim` of its bench at that corner). The bias and the park draw 7.17 uA at tt with the 1 uA reference, averaged over a run of firings and an idle period in `cell_timing`, against 6.71 uA before. The park followers' output resistance (about 70 kOhm, an estimate from their 500 nA) lets vpku move during a run of firings, so cell_first_pu reads 0.32 % at tt, 0.42 % at ss_cold and 0.29 % at ff_hot, against 0.21 % at tt with the earlier park. vpkd does the same for the PD cells, and cell_first_pd, met before, reads 0.46 % at ss_cold (0.19 % at tt, 0.13 % at ff_hot). More follower current would fit only at the cost of the supply budget, so the next note makes each follower a feedback circuit instead.

The margin rises with temperature by about 0.7 mV/K (PU) and 0.5 mV/K (PD), mostly through the resistor drop. At 125 C and ff the PU cascode is parked 0.49 V below its end level, about 11 nVT or nearly five decades below its end current of about 10 nA.

## Park lines as flipped voltage followers

Each park returns the charge of t to its line. A set of eight PU cells returns about 6 fC per firing, so a run at 8 MHz draws about 50 nA from vpku on average, and the plain followers (about 70 kOhm) let vpku rise 5.3 mV and vpkd fall 4.1 mV by the tenth firing (hand-run copy of `cell_timing`, tt, schematic). The first firing after an idle period starts from the undisturbed level, so the first and the tenth firing differ.

Each line is now a flipped voltage follower. The follower (Mfu, Mfd) runs at a fixed 375 nA, set by a mirror on its drain node (xu, xd), and a shunt device driven from that node (Mxu, Mxd) takes the park charge. The source on the line (Mcu, Mcd) still gives 500 nA, so the supply current is unchanged. An 8 by 8 um MOS capacitor (about 0.5 pF) on the shunt's gate sets the dominant pole, because the 1 pF on the line would otherwise sit next to it. A deck of the bias and the park alone (sizes of db8b5cb), with a DC load of 64 nA on each line, moved vpku by 0.27, 0.35 and 0.24 mV and vpkd by 0.37, 0.37 and 2.1 mV at tt, ss_cold and ff_hot, against 6.2, 5.9 and 6.5 mV and 4.6, 4.4 and 5.3 mV with the plain followers (schematic, runs by hand). At ff_hot the PD shunt, an lvt PMOS, sits at about 0.14 V of V_SG, which leaves the current source on xd little headroom and the loop little gain. A longer shunt (0.42/4) raised that to 0.35 V and halved the PD shift at ff_hot, but it took xd down to 0.79 V at ss_cold, next to vpkd at 0.75 V, and the loop lost its gain there, so the shunt stays 1/1.

Attempts at cell_first_pu and cell_first_pd (first firing after 5 us idle against the tenth, limit 0.2 %), on the schematic:

| attempt | park | tt PU / PD (%) | ss_cold PU / PD (%) | ff_hot PU / PD (%) | run |
|---|---|---|---|---|---|
| 0 | plain followers, 500 nA | 0.32 / 0.19 | 0.42 / 0.46 | 0.29 / 0.13 | CI f8a6927 |
| 1 | flipped followers 3/1, ideal 0.5 pF on xu and xd | 0.129 / 0.004 | | | by hand |
| 2 | followers 2.6/1 and 3.7/1, levels matched at 27 C | 0.119 / 0.037 | | | by hand |
| 3 | followers 3/1.15 and 7.4/2, Rru and Rrd retuned, 8/8 MOS capacitors | 0.127 / 0.032 | 0.203 / 0.188 | 0.301 / 0.087 | `signoff sim`, db8b5cb |
| 4 | 3 with 2 pF on each line (31 by 31 um MIM) | | 0.225 / 0.062 | | by hand |
| 5 | 3 with 5/5 MOS capacitors | | 0.195 / 0.042 | | by hand |
| 6 | 3 with 500 nA followers and 625 nA sources (0.2 uA more) | | 0.54 / 0.040 | | by hand |
| 7 | 3 with vpku 1.4 mV lower (Rru 4496 um) | | 0.169 / 0.366 | | by hand |
| 8 | 3 with vpku 1.4 mV higher (Rru 4462 um) | | 0.277 / 0.099 | | by hand |
| 9 | 3 with a 3.3/1.15 PU follower and Rru 4520 um, vpku 5.5 mV lower than in 3 at ss_cold (the present park) | 0.130 / 0.047 | 0.091 / 0.285 | 0.263 / 0.053 | `signoff sim`, dfbf997 |

The rest of the figure at ss_cold does not come from the park lines alone. With both lines held by ideal sources at their idle levels, hand-run copies of `cell_timing` read 0.053 % (PU) and 0.085 % (PD) at tt and 0.123 % and 0.381 % at ss_cold. At ss_cold, first_pd moved between 0.04 % and 0.37 % among runs whose PD side was the same and whose PU follower alone was changed, and first_pu moved from 0.17 % to 0.28 % when vpku was moved by -1.4 mV and +1.4 mV through Rru. At ff_hot the ideal sources give 0.090 % and 0.100 %, and the present park, netlisted by the hand-run deck in another device order, read 0.211 % and 0.189 % where `signoff sim` reads 0.301 % and 0.087 %, so the bench's numerical spread at the project's solver setting is about 0.1 %. In that run vpku sat 1.7 mV below its idle level at the tenth firing and vpkd 5.9 mV below it, because the PD loop has little gain at ff_hot (above). The same ss_cold deck with the park of attempt 3, run by hand at a tight setting (gear, reltol 1e-5, chgtol 1e-17, 20 ps step), read 0.207 % (PU) and 0.039 % (PD), so the PU figure of that park is not a solver artefact. The present park (attempt 9) at that setting reads 0.098 % and 0.038 % at ss_cold, so its PD miss of 0.285 % at the project's setting is numerical. Each of these runs took 15 minutes on one thread. The run of the plain followers at that setting was stopped for time.

The follower's drain now sits near the shunt's V_GS instead of at a rail, and that changed the levels' temperature slope through the follower's DIBL and the mirror errors. With the first sizes (followers 2.6/1 and 3.7/1, levels matched at 27 C), vpku read +1.9 mV at -40 C and -2.0 mV at 125 C against the plain followers, vpkd -2.5 mV and +5.2 mV, and `cell_temp` at tt read 5.24 % (PU) and 0.65 % (PD) against 5.12 % and 0.50 %. Followers of 3/1.15 (PU) and 7.4/2 (PD), with Rru and Rrd 4479 and 3724 um long (db8b5cb), brought both levels within 0.7 mV of the plain followers' at -40, 27 and 125 C (hand-run copy of `cell_temp`, tt, schematic). At ss_cold the match does not hold. The follower's drain-source voltage there is only about 0.3 V (PU) and 0.23 V (PD), and vpku sits 3.5, 4.8 and 3.2 mV above the plain followers' level at 27, -40 and 125 C, vpkd about 5 mV above. `signoff sim` of `cell_temp` on db8b5cb reads a PU and PD change of 5.14 % and 0.47 % at tt, 10.77 % and 0.94 % at ss_cold and 7.63 % and 0.76 % at ff_hot, against 5.12 % and 0.50 %, 10.4 % and 0.93 % and 7.64 % and 0.71 % with the plain followers (CI f8a6927). The PU figure at ss_cold is worse by 0.37 points, and cell_temp_pd now misses at ff_hot too. The PU charge at -40 C and ss moves by about 0.1 % for each mV of vpku, and these sizes were tried on the PU follower (hand-run copies of `cell_temp`, PU change in %, schematic):

| PU follower W/L, Rru length | tt | ss_cold |
|---|---|---|
| plain follower 4/1, 4450 um | 5.12 | 10.41 |
| 3/1.15, 4479 um (db8b5cb) | 5.14 | 10.77 |
| 3.3/1.15, 4461 um | 5.16 | 10.71 |
| 3.3/1.15, 4479 um | 5.13 | 10.65 |
| 3.3/1.15, 4500 um | 5.08 | 10.60 |
| 3.3/1.15, 4520 um (the present park) | 5.03 | 10.56 |
| 6.8/2, 4552 um | 5.26 | 11.79 |
| 8/2, 4491 um | 5.38 | 11.67 |

A 2 um follower follows the plain one's level across process within about 1 mV (its DIBL is smaller), but its slope over temperature differs, and none of the sizes brings the ss_cold figure back to 10.4 %. Lowering vpku helps both corners slowly, by about 0.02 points per mV at ss_cold. The present park takes the 3.3/1.15 follower with a 4520 um Rru (dfbf997), which sets vpku about 10 mV below the plain follower's level at tt and 4.5 mV below it at ss_cold (27 C), so the PU cascode is parked that much further off. It also brings first_pu at ss_cold down (attempts 7 to 9 above). `signoff sim` of `cell_temp` on dfbf997 reads a PU and PD change of 5.03 % and 0.38 % at tt, 10.56 % and 0.97 % at ss_cold and 7.66 % and 0.79 % at ff_hot. Against the plain followers, tt is better, and ss_cold (PU +0.16 points) and ff_hot (PD +0.08 points) are still worse. The PD figures of these runs moved between 0.37 % and 0.57 % at tt with the PD side unchanged, which is the bench's own spread at the project's solver setting.

## Charge left at the end of a PU firing

With the park tracking, the PU charge still rises at both ends of the temperature range (`cell_temp`, tt: +5.1 % at -40 C, +2.0 % at 125 C), while the PD charge stays within 0.5 %. Hand-run decks that drive one PU cell's gates from ideal sources (tt, schematic) split this into three parts. The swing of i_cap grows by 13 mV at 125 C through the resistor's temperature coefficient, about +4.4 % of the charge. When M1 opens, its gate edge kicks t up by about 0.14 V, and M2 passes part of that to the node before rst closes the park switch about 0.3 ns later. That escape is 0.11 fC at 27 and 125 C and 0.15 fC at -40 C, where the park switch is slower. The rest, about +1.5 % at -40 C, is in the firing window itself, and its size fits M1's channel charge changing with its threshold. With the margin held fixed these give +3.1 % at -40 C and +4.7 % at 125 C, a bow that no linear term in the park level can remove (the best slope leaves about +3.8 % at both ends).

Three changes were tried in the hand-run decks, none enough:

| change | -40 C | 125 C |
|---|---|---|
| park switch gated by gt instead of rst | +5.2 % | +2.5 % |
| park switch 1.5 um wide | +12.0 % | -0.8 % |
| park 10 ns after M1 opens (ideal gates) | +3.2 % | +3.1 % |

A replica of M2's own geometry in cisar_bias (W 0.42 um, L 1 um) halved the bow of the swing but doubled the escape at -40 C.

The next round used copies of `cell_temp` run by hand that also print the charge reaching the node after gt rises (the escape), i_cap at the end of the firing (the swing) and t before the firing (its margin below the end level). Each attempt below builds on the one named in its change, and gives the PU change at -40 C and at 125 C against 27 C (schematic; rows 0 and 5 are `signoff sim` of `cell_temp`, the others runs by hand of the same deck).

| attempt | change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | the cell before this round | +5.12 / +1.98 | +10.41 / -1.61 | +3.38 / +7.64 |
| 1 | 0 with a dummy PMOS on t, driven by a local inverter of gt | +3.94 / +2.45 | | |
| 2 | 0 with a PMOS beside each park switch, gated by rst_b | +3.09 / +2.64 | +6.26 / -0.77 | +1.78 / +7.83 |
| 3 | 2 with an hvt reset switch | +3.22 / +1.54 | +6.44 / -1.08 | +1.92 / +2.94 |
| 4 | 3 with the reset switch 0.5 um long | +1.31 / +3.38 | +4.47 / +0.82 | -0.04 / +4.42 |
| 5 | 4 with Ccic 1.85 um square (the present cell) | +1.02 / +3.70 | +4.35 / +1.08 | -0.29 / +4.74 |
| 6 | 3 with M2 and M2d 2.52 um wide, the reset switch 0.2 um, Ccic 2.28 um | +0.48 / +0.72 | +2.14 / +0.45 | -0.50 / +0.55 |
| 7 | 5 with the vbp replica at a lower density (Mrp 70 units, Rp 712 um) | +2.80 / +2.59 | +6.23 / -0.03 | +1.46 / +3.82 |

The dummy of attempt 1 switches one inverter delay after gt, so t still rose by 0.07 V and the escape fell only from 0.18 to 0.10 fC. It was not kept. The PMOS partner of attempt 2 makes each park switch a transmission gate. The lvt NMOS alone closed slowly at -40 C, so the escape was 0.22 fC there against 0.18 fC at 27 C, and with the partner it is 0.12 fC at every temperature. A variant of attempt 6 without the partner read +13.8 % at ss_cold, where t no longer reached vpku within the reset. The hvt reset switch of attempt 3 removes a leak at ff and 125 C (next note). The reset switch leaves part of its channel charge on i_cap as it opens, and that share grows with temperature, so its length tilts the slope of the charge against temperature (attempt 4). Ccic was then made smaller to bring the charge at tt back to 2.9 fC, which keeps the trim codes in the middle half of their range.

The wider cascode of attempt 6 ends each firing deeper in weak inversion, where its V_GS bends with temperature like the replica's, and it met cell_temp_pu at tt and ff_hot. It was not kept, because a parked cascode leaks into its floating node in proportion to its W/L. `droop` at ff_hot then read 5.98 LSB on vs (2.14 before, limit 3), 4.48 mV on PUC, 1.72 mV on PUF (0.259 mV before, limit 0.27 mV) and 0.825 mV on PDF, and `cell_charge` read a pu_flat of 1.18 % at tt (0.80 % before). An hvt cascode 4.2 um wide, to cut that leak, raised the end level by the threshold difference, the escape grew to 0.5 fC and the charge fell 7 % at 125 C (tt). The lower replica density of attempt 7 acts as a linear term, and because cisar_park copies the vbp branch for its currents, it also moved vpkd and the PD charge (-0.30 / +0.85 % at tt and +1.30 % at 125 C at ss_cold). A replica of M2's geometry (0.42/1 um, 32 units, Rp 680 to 720 um) moved the PD charge to -1.4 / +4.3 % at tt in the same way.

Two terms are left in the present cell, both read from the runs of attempt 5. The swing of i_cap grows by 4.4 to 5.1 % from 27 to 125 C at every corner through the resistor, while from 27 to -40 C it moves by -0.9 to +1.4 %, so the swing still bows. The park level vpku falls with temperature at a slope that depends on the process: -1.07 mV/K at ss_cold, -0.75 mV/K at tt and -0.55 mV/K at ff_hot between -40 and 27 C. The charge that t keeps follows it, which spreads the -40 C figure by about 4.6 % between ss_cold and ff_hot. A cure for the first must not widen M2, and the second lies in cisar_park. cell_temp_pu stays open with its best figure from the present cell, 4.74 % (ff_hot).

With the present cell the trim search was run again at every corner (`signoff sim` of `trim`), and it chose cal_puc, cal_puf and cal_pdf of 72, 74 and 82 at tt, 63, 67 and 122 at ss and 82, 79 and 17 at ff. The PU charge now spreads less over process (3.31, 2.91 and 2.52 fC at ss_cold, tt and ff_hot against 3.52, 2.83 and 2.17 fC), so the PU codes at ss and ff moved toward the middle. With that table `fsdrift` reads:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| drift_pct | 3.89 (5.19) | 4.24 (10.79) | 5.62 (8.61) |
| pdf_ratio_drift_pct | 2.86 (4.63) | 3.86 (9.34) | 5.51 (7.98) |
| puc_ratio_drift_pct | 0.27 (0.28) | 0.10 (0.13) | 0.37 (0.39) |

The figures in brackets are those of CI f8a6927 with the previous cell. Each is `signoff sim` of `fsdrift` at that corner (schematic). The PD charge holds within 1 % at every corner, so the PDF/PUF ratio follows the PU bow. fs_drift and drift_pdf_ratio stay open.

## PU park switch at ss_cold

A standard NMOS park switch with its source at vpku (about 0.82 V at 1.62 V) left t 0.28 V above vpku at the end of the reset at ss and -40 C, so M2 kept conducting into the node between firings. Mpk and Mpkd of the PU cell are lvt devices, which pull t to vpku within the reset at every corner.

Each of them now has a standard PMOS in parallel, gated by rst_b, which makes the park switch a transmission gate. The lvt NMOS alone still closed more slowly at -40 C, and the charge that escaped through M2 before it closed added about 1.5 % to the PU charge at -40 C (previous note).

## First firing after idle with the transmission-gate park

With the present PU cell, `cell_timing` reads a first PU firing 0.44 % short at tt, 0.29 % at ss_cold and 0.23 % at ff_hot (0.32, 0.42 and 0.29 % with the previous cell), and a first PD firing 0.17, 0.12 and 0.38 % short (0.19, 0.46 and 0.13 %), each `signoff sim` of `cell_timing` (schematic). The PD cell did not change, yet cell_first_pd, met at ff_hot before, is missed there now. Runs by hand of the ff_hot deck that `signoff sim` wrote, with only the PU cell swapped, gave:

| PU cell | first_pu_pct | first_pd_pct | late_pu_pct |
|---|---|---|---|
| previous cell | 0.294 | 0.129 | 0.040 |
| present cell | 0.232 | 0.380 | 0.002 |
| present cell without the PMOS park partners | 0.209 | 0.262 | 0.024 |
| present cell with the partner on t only | 0.230 | 0.241 | 0.003 |

The same two decks with chgtol 1e-16 instead of the sign-off 1e-15 read a first PD firing 0.250 % short with the previous PU cell and 0.251 % with the present one (first_pu_pct 0.263 and 0.233). The PD figure at ff_hot therefore does not follow the PU cell. It is about 0.25 % with either, and the 0.13 % that met the row before and the 0.38 % of the present run are both where the time steps of the sign-off setting fall, as an earlier note found for this figure at tt (steering gates per select group). cell_first_pd at ff_hot is open at either setting. The bias and the park draw 7.17 uA at tt, 6.85 uA at ss_cold and 7.42 uA at ff_hot (i_bias_park_ua), as before.

## PU reset switch leakage at ff and 125 C

The PU cell's reset switch Mrst stays off through the 62 ns firing with i_cap about 0.35 V below vdd. At ff and 125 C a standard PMOS of minimum length leaked enough into i_cap during that time to raise the PU charge by about 5 % (hand-run `cell_temp`, ff_hot: +7.83 % at 125 C with a standard Mrst, +2.94 % with an hvt one, the rest of the cell alike). Mrst is an hvt device.

## PD temperature figure and the time step

The PD cell was not changed in this round, and its static levels (vbn, vpkd, i_cap at the end of a firing) are the same to 0.1 mV in every run, yet `cell_temp` read its ff_hot figure between 0.68 % and 0.85 % in runs that differ only in the PU cell. The PD charge moves by about 0.002 fC with where the time steps fall around the firing's edges, which is 0.1 % of the charge. The PD row at ff_hot (0.75 %) is therefore met or missed inside the bench's own scatter.

## Floating trim plates at ff_hot

With the new park the cascodes are off at ff_hot, but `droop` at ff_hot still read 49.6 LSB on vs and 37.3 mV on PUC. Hand-run copies of that deck with one suspect removed at a time (schematic) gave:

| removed | vs (LSB) | PUC (mV) | PUF (mV) | PDF (mV) |
|---|---|---|---|---|
| nothing | 49.6 | 37.3 | 3.68 | 1.61 |
| PU cascode drain junction area | 49.7 | 37.4 | 3.68 | 1.62 |
| the eight PUC cells | 49.6 | 37.5 | 3.69 | 1.63 |
| the PUC precharge T-switch | 49.1 | 36.9 | 3.66 | 1.60 |
| the three cisar_calcap | 3.9 | 3.26 | 1.54 | 1.26 |

The leak was in cisar_calcap. A bit at 0 leaves its bottom plate floating, and the plate rested near vss. When PUC falls by up to 0.25 V with the pixel step, the plate follows it below vss, and the plate's switch, whose source is then the plate, conducts with about +0.24 V of V_GS. The off plates were then preset to vpc during precharge (through Mq, gated by the inverted bit, and Mr, gated by pre), so a plate follows its node from vpc and stays above vss. The switch to vss was 1 um long. `droop` at ff_hot then read 2.35 LSB on vs, 2.48 mV on PUC, 0.41 mV on PUF and 4.0 mV on PDF with the earlier trim table, and 1.60 LSB, 1.74 mV, 0.28 mV and 3.07 mV with the present one (codes 44, 41 and 18 at ff). The PDF plates sit 0.3 V above vss with the node near vdd, and their switches leak (about 50 pA each, estimated from the droop), so PDF droops more than before. A T-switch form of the plate switch (its middle held at vpc) brought PDF to 2.6 mV but vs to 4.1 LSB. PUC, PUF and PDF still missed their 20 pA budgets. The next note traces the rest and changes the preset level and the switch.

## Leakage into the floating nodes at ff_hot

The kit's junctions leak strongly at ff and 125 C. A DC deck of one device with W 0.42 um (drain 0.42 by 0.29 um) at ff_hot reads about 7 pA for a PMOS drain 1.9 V below its well and 5 pA for an NMOS drain only 0.06 V above the substrate, and ngspice's gmin (1e-12 S across each junction) adds 1.9 pA at 1.9 V. Each DAC node carries eight cascode drains, so the cells alone put about 70 pA on it, more than the 20 pA budget.

The device currents of a hand-run copy of `droop` at ff_hot (`@m[id]`, `[ibd]` and `[ibs]` averaged over the 8 us, schematic) showed, on PUC: 9.2 pA into the node from each PU cell's cascode drain, 20 and 21 pA from the preset switches Mr into the plates of bits 0 and 1, which sat 42 and 32 mV below vss, 4.5 to 7.5 pA from Mr of the other open bits, and 3.6 pA from the channel of the T-switch's floating-side NMOS. The T-switch's share is within the budget, so it is unchanged. Copies of the same deck with one change each gave (trim codes 44, 41 and 20, schematic; the sign gives the direction of the droop):

| change | vs (LSB) | PUC (mV) | PUF (mV) | PDF (mV) |
|---|---|---|---|---|
| none (`signoff sim`) | 2.14 | +1.88 | -0.259 | -0.94 |
| cascode drain junctions of the PU and PD cells removed | 0.46 | +0.62 | -1.21 | -0.059 |
| Ms and Mr of cisar_calcap each a stack of two, pset at vpc | 3.45 | +2.80 | +0.219 | -0.90 |
| open plates preset to vcm | 1.16 | -0.54 | -0.60 | -1.04 |
| open plates preset to vcm, Ms a stack of two | 0.58 | -0.15 | -0.289 | -1.02 |
| open plates preset to vcm, one plate switch per bit gated by the bit or pre | 1.38 | +1.18 | +0.75 | -0.96 |
| open plates preset to vcm, Ms a stack of three (the present circuit) | 0.49 | -0.093 | -0.244 | -1.02 |

With pset at vpc, Mr's gate edge kicked the small plates about 0.2 V down when the preset ended, and the pixel step carried them below vss, so Mr and the plates' own junctions conducted into them and added to the cells' leak. A stack of two in place of Mr kicked them further. The open plates are now preset to vcm (pset in cisar_dac), which keeps every plate at least 0.4 V above vss, and Mr is then off by that margin. The switch to vss is a stack of three 0.42/1 devices. `signoff sim` of `droop` at ff_hot reads 0.50 LSB on vs, 0.099 mV on PUC, 0.248 mV on PUF and 1.022 mV on PDF on db8b5cb, and 0.51 LSB, 0.102 mV, 0.250 mV and 1.022 mV on dfbf997, whose park level is a few mV lower.

Note that PUC and PUF meet their rows by a balance and not because the leak is gone. The PU cells' drains push both nodes up by about 70 pA, and each open plate pulls its node down through two n+ junctions and the stack's remaining channel current. The balance follows the number of open bits, four on each node at ff with the codes of the table, and a code with fewer open bits will droop more. A plate switch shared with the preset path (one junction per plate and no channel current) removed most of the plates' own leak, and PUC and PUF then drooped up by 1.18 mV and 0.75 mV, the cells' share. The trim search after the change (`signoff sim` of `trim` on db8b5cb) chooses cal_puc, cal_puf and cal_pdf of 65, 66 and 81 at tt and 43, 41 and 22 at ff, against 66, 67 and 82 and 44, 41 and 20 in `trim/codes.spice`, which is not regenerated yet. At ff, code 43 leaves three PUC bits open instead of four. A hand-run copy of `droop` at ff_hot with the new ff codes (43, 41 and 22) reads 0.13 LSB on vs, 0.186 mV on PUC, 0.238 mV on PUF and 1.05 mV on PDF. On dfbf997 the search chooses 64, 65 and 81 at tt and 42, 39 and 20 at ff, and a hand-run copy of `droop` at ff_hot with those ff codes reads 0.50 LSB, 0.133 mV, 0.022 mV and 1.02 mV. Code 39 leaves three PUF bits open, and the PUF droop falls from 0.250 mV to 0.022 mV, which shows how much the balance depends on the code.

PDF is set by the PD cells. Without their cascode drain junctions PDF droops 0.059 mV, so 0.88 mV of the 0.94 mV come from cisar_cell_dn, and its own trim capacitor and T-switch stay within the budget. A smaller drain on that node (two cells sharing one drain, or a narrower cascode) is a change to the cell.

With the PU cell of the temperature round (charge left at the end of a PU firing) and the trim table searched again, `droop` at ff_hot reads 0.87 LSB on vs, 0.83 mV on PUC, 0.289 mV on PUF and 0.977 mV on PDF with codes 82, 79 and 17 at ff (`signoff sim`, schematic). A run by hand of the same deck with the previous codes (44, 41 and 20) reads 2.13 LSB, 1.87 mV, 0.2605 mV and 0.94 mV, the figures of the previous cell. The cells therefore do not change the droop, and each node's droop follows the code of its trim capacitor, which decides how many bottom plates are open. droop_puf, met at 0.259 mV with the previous codes, now misses its 0.27 mV by 0.02 mV.

## Longer cascode

A longer M2 in both cells (hand-run copy of `cell_charge`, tt, W 0.42 um) made the charge less flat, not more: L 2 um gave pu_flat 1.11 % and pd_flat 4.11 %, L 4 um 0.69 % and 3.20 %, against 0.78 % and 2.15 % at 1 um. The slower cascode ends each firing at a higher current, where the output conductance weighs more. A self-cascode or a stacked pair needs its middle node parked as well, or it recharges from the node between firings as the first cell did (late charge from the injection cells). That is not built yet, so cell_charge_pu_flat and cell_charge_pd_flat stay open.

Stacked PU cascodes were then tried in copies of `cell_charge` run by hand (tt, schematic, the present PU cell otherwise), with the middle node parked at pk by an lvt NMOS and a PMOS like t, on both the out and the dmy side:

| cascode, source side then drain side | middle node | q_pu_fc | pu_flat_pct |
|---|---|---|---|
| single 0.42/1 um (present cell) | | 2.906 | 0.71 |
| 0.42/0.5 and 0.84/0.5 um | parked | 2.552 | 1.72 |
| 0.42/1 and 0.42/1 um | parked | 1.672 | 0.96 |
| 0.42/1 and 0.84/0.5 um | parked | 2.042 | 1.10 |
| 0.42/0.5 and 0.84/0.5 um | floating | 3.166 | 1.30 |

Every stack was less flat than the single device, with the middle node parked or not, so the slope over the node's range is not set by the cascode's output conductance alone. The parked middle node also takes its own share of charge at each firing, as t does. The single cascode stays, and the cause of the slope is not found yet.

## Whole-converter time points against the solver setting

The whole-converter runs take 15 to 20 minutes of CPU each against a target of 6. Runs by hand of the tt 320 mV conversion deck that CI f8a6927 wrote, stopped 1.5 us after the start, show where the time goes: 7,009 accepted and 2,042 rejected time points, 28,888 iterations and 124 s of analysis, of which 91 s is the device load, 11 s the factorisation and 3 s the solve. The time points sit in the few ns after each clock edge, about 430 for each clock cycle. Three settings were tried on that window:

| change to the sign-off setting | accepted / rejected points | analysis time | charge per firing against the reference (solver, tt) |
|---|---|---|---|
| none (trapezoidal, reltol 1e-4, chgtol 1e-15) | 7,009 / 2,042 | 143 s | PUF 0.031 %, PDF 0.076 % (CI f8a6927) |
| trtol 20 in place of 7 | 7,009 / 2,042 | 140 s | not run, the points did not change |
| chgtol 1e-14 | not run | | PUF 0.080 %, PDF 0.42 % |
| chgtol 1e-13 | 2,877 / 444 | 71 s | PUF 1.14 %, PDF 0.49 % |

The charge tolerance sets the time points, but a tolerance coarse enough to halve them moves the PDF charge by four to five times the 0.1 % that the solver rows allow, so the setting stays. Raising the iteration limit itl4 to 40 left the points as they were. The load time is spread over about 900 MOS, of which the twelve steering groups hold 294, so a faster deck needs fewer devices switching at each edge rather than another solver setting.

## Sequencer replay at a coarser charge tolerance

The supply bench's transistor run of the sequencer took about 35 minutes of CPU in each of its three runs in CI f8a6927 (28,545 accepted time points), and the three runs started last, so they set the end of the sign-off. The replay fires no cell, and the bench fails unless its code equals the conversion's, so it now runs at chgtol 1e-14 in place of the cells' 1e-15 (reltol stays 1e-4). Runs by hand of the replay decks that CI f8a6927 wrote (tt, schematic) gave:

| pixel level | chgtol 1e-15 (CI f8a6927): code, i_seq_ua | chgtol 1e-14: code, i_seq_ua | points at 1e-14 | analysis time at 1e-14 |
|---|---|---|---|---|
| 10 mV | 17, 3.699 uA | 17, 3.714 uA | 13,135 | 1,086 s |
| 320 mV | 515, 3.958 uA | 515, 3.976 uA | 13,370 | 994 s |
| 630 mV | 1009, 4.228 uA | 1009, 4.248 uA | 13,462 | 986 s |

The code and done cycle (78) are unchanged and the current moves by 0.5 %, against a 5 uA budget and a 20 uA row.

## Two-pass test-mode readback held back

The exact readback of T7 was built and run: each pass clears PUC to vss through a test-only T-switch (clr_puc) while AZ settles, fires PUC 22 times with AZ holding vs, opens AZ and the TG and clears PUC again with vs floating, which gives a fixed drop of about 1,000 LSB. The second pass fires the programmed code upward before its search, and the code is the first pass's result less the second's. Each pass takes 81 cycles (the pre-shift fires with the first four coarse cycles), 162 in all, and the sequencer testbench passed 126 checks on the RTL and the gate netlist with 8 flip-flops on clk. In `signoff sim` of `testmode` (schematic, one code and corner per run, with the earlier cells and park) 45, 530 and 1000 read 44, 530 and 1000 at tt, 530 read 529 at ss_cold and 530 at ff_hot, and 1000 read 1004 at ff_hot, where the drop (974 LSB) was under the 1,024 LSB that keeps the second pass's coarse steps paired with the first's. With the present cells, park and trim table (CI cdb0454 and runs by hand of the same commit), 45, 530 and 1000 read 44, 530 and 1000 at tt and 44, 530 and 998 at ss_cold, and 45 and 1000 read 44 and 1000 at ff_hot, so every run made was within 2 LSB.

Each two-pass run took 1,486 to 2,264 s of CPU with six to twelve runs on the machine, and over 45 minutes each when the sign-off ran nine at once beside the conversions, against about 20 minutes for the single-pass run. The sign-off's end follows the supply bench, which starts only when the test-mode runs free their cores, so with the two-pass readback the clean-clone run of cdb0454 had not finished after 98 minutes on 8 cores, with the supply bench's runs, started at about 78 minutes, still going. The readback stays on its own branch until the whole-converter runs are faster, and test_readback stays open with the single-pass figures.

## Sign-off run failing outside the pending list

The sign-off of f8a6927 ended SIGNOFF OPEN on a clean clone here (99 minutes on 8 cores), but SIGNOFF FAIL on a second machine after 105 minutes, and the lines that name the failing item were not in the part of the log that was kept. The closest time-out was seq_smoke's: its one run took 34.4 minutes against a 40-minute limit, started late and shared the machine with the supply bench's three transistor runs of the same sequencer, so a machine slower by a sixth would time it out, and a time-out fails the row. The sequencer_current row now reads i_seq_ua from the supply bench, whose replay runs the same sequencer netlist with the same loads (`benches/seq_smoke.sp`) over the conversion at each of the three pixel levels, and seq_smoke is no longer a sign-off bench. The supply bench's limit went from 90 to 150 minutes (51 minutes here) and the trim search's from 40 to 60 (19 minutes here), so every bench now has at least twice its time here.

## Whole-converter time points by clock phase

A tt conversion at 320 mV (`signoff sim` of `conversion` at 0adff7a, schematic) took 52,591 accepted and 17,881 rejected time points and 233,734 iterations, 2,068 s of analysis with eight to ten other runs on the 8-core machine. Runs by hand of the same deck, stopped early and writing the time vector, show where the points fall, counted from the bench clock's rising edge:

| window in the cycle | idle cycle (clock only) | firing cycle (reset search) |
|---|---|---|
| 0 to 1 ns (clk, the sequencer's clk input, the strobe delay's buffer) | 71 | 70 |
| 1 to 2 ns (latch decision, cmp, sel) | 13 | 154 |
| 3 to 5 ns (clk_dly, injection strobe, cells firing) | 56 | 218 |
| 62.5 to 63.5 ns (clk falls, latch reset) | 72 | 115 |
| 66.5 to 68 ns (clk_dly falls, strobe ends, cell reset) | 45 | 173 |
| rest of the cycle (2 ns step limit) | 113 | 150 |
| whole cycle | 370 | 880 |

Every transition of a kit gate costs 20 to 60 points at reltol 1e-4, and the clock path alone makes four clusters of them per cycle (the bench inverter, the sequencer's input inverter, the strobe delay's buffer and inverters). About 36 of the 80 cycles fire a set. The cost per transition did not depend on the edge rate: with 20 fF on the sequencer's clk and clk_dly inputs (its clock tree) and 5 fF on cmp, an idle cycle took 404 points instead of 373. Two more solver settings were tried on the bench `solver` (tt, runs by hand with the same reference, 33.933 mV PUF and 33.917 mV PDF per firing):

| setting | PUF | PDF | points, idle cycles |
|---|---|---|---|
| reltol 3e-4 | +0.057 % | +0.24 % | not run |
| reltol 1e-3 | -0.49 % | +4.9 % | 191 per cycle against 373 |
| bypass=1 | -0.41 % | -0.27 % | no fewer points or iterations, no faster |
| bypass=1, vntol 1e-8, abstol 1e-14 | -0.21 % | -0.58 % | no fewer points or iterations, no faster |

The PDF charge sets the tolerance: it needs reltol 1e-4, and at that tolerance the points follow the number of gate transitions in each cycle, which the sequence and the bench's input and output cells fix. The whole-converter run therefore stays at about 50,000 points and about 970 MOS instances (675 of them in cisar_dac: 296 in the twelve steering groups, 200 in the cells, 119 in the trim switches), and the target of 6 minutes for one run is missed.

## DAC cells drawn

`layout/cisar_dac.tcl` draws the nine cells below cisar_dac in Magic, and `signoff run signoff/dac_layout.toml` passes Magic's and KLayout's DRC and netgen's LVS on every one of them (`make layout`, then the run, on commit c69ce3d). The LVS netlists are the xschem netlists without their estimated wire loads, written by `layout/lvs_netlist.py`. The top level that places and wires them is described in the next section.

| cell | area (um2) | notes |
|---|---|---|
| cisar_capdac | 2704 | 8 by 5 units, inner 6 by 3 point-symmetric (C_S, PUC, PUF, PDF), dummy ring on vss |
| cisar_cell_up, cisar_cell_dn | 82, 76 | C_ic over the reset switch, park switch beside the output path |
| cisar_steer_up, cisar_steer_dn | 113, 145 | one strip pair per gate, inputs on metal2 tracks between them |
| cisar_tswitch | 29 | |
| cisar_calcap, cisar_calcap_dn | 2100, 1992 | one column per bit, 1 um units, one plate per bit |
| cisar_park | 33209 | res_high_po snakes from the kit's generator (one device each in the extraction), Mru and Mfu in n-wells of their own |

cisar_park was drawn again after its schematic changed. Mpr is now 24 units of 0.42/1 um in one diffusion, Rpr a 3588 um snake, and Mru and Mfu have their bodies on their sources. Those two sit below the other PMOS, each in an n-well of its own tied to au or vpku and 2.1 um from the next well. Before this, LVS failed on the park alone, with two lvt bodies on vdd and au unmatched. With the new drawing, `signoff run signoff/dac_layout.toml --only drc,lvs,pex` passes DRC and LVS on all nine cells (commit 8d95300), and the park shrank from 34221 to 33209 um2. The extracted Rpr reads 3588.9 um, because the snake's bends add 0.9 um, as they do in Rru and Rrd. The whole `signoff run -j 2 signoff/dac_layout.toml` on that commit ends SIGNOFF OPEN. Its `cell_timing` run at tt (extracted cells and park, cisar_bias from its schematic) reads a first PD firing 0.161 % off (0.137 % with the earlier park), a first PU firing 0.597 % off, and 7.19 uA for the bias and the park. These firing figures are at the project's solver setting only and were not run again at a tighter one.

The array's schematic had its C_S and DAC units the other way round (top plates on pix, puc, puf and pdf). The architecture puts every top plate on vs, so that the bottom plates shield vs from the substrate, and the schematic now does too. The kit's MIM model is symmetric, so no simulation changes.

Magic counts metal4 over a capm as capacitance from the top to the bottom plate, although the capm screens it. A 50 fF unit read 2.05 fF more with metal4 over all of it and 1.01 fF more with a 1.25 um strip of metal4 over a strip of contacts, so every unit is contacted through a strip.

In the first placement of cisar_cell_up, C_ic sat beside the cell and ic ran 6.6 um in metal2, which gave ic 2.9 fF of wiring against the schematic's 0.3 fF estimate. C_ic now sits over the reset switch, straight above the ic contact, and ic carries 1.42 fF (up cell) and 1.48 fF (dn cell) in the extraction. That is still about 1.1 fF more than the estimate on a C_ic of about 9.5 fF, so the cell's charge per firing rises by about a tenth at the same bias.

In the extracted array (`signoff extract`), vs carries 39.9 fF besides its units, of which 13.8 fF couple to pix and 13.5 fF to puc, mostly the metal4 counted over the capm. puf and pdf first ran on neighbouring tracks over the whole array and coupled 3.95 fF. Each track now starts at its first tap and the two fine tracks keep to opposite sides of their channel, which brought the coupling to 0.52 fF. pix and puc still run side by side and couple 15.3 fF. The trim plates' top carried 47.7 fF of wiring with metal4 rows over the whole trim cell, and 38.8 fF once each row stops at the first bit that reaches it.

## DAC top level drawn

`layout/cisar_dac_top.tcl`, sourced at the end of `layout/cisar_dac.tcl`, draws cisar_dac from the nine drawn cells, the kit's sky130_fd_sc_hd__inv_2 and tapvpwrvgnd_1, and MIM plates drawn in place for C_inj and the hold capacitor. `signoff run signoff/dac_layout.toml --only drc,lvs -j 2` passes on all ten cells (commit d2acac5, DRC 11 s, LVS 16 s, 17 s in all on two cores), and `--only pex,faults` passes too (pex 10 s, the planted array fault 27 s). The sign-off reads an area of 122570 um2 for cisar_dac, of which the park takes 33209 um2.

The three sets stand in rows 50 um apart, PDF at the bottom, PUF above it and PUC at the top. Each row holds four mirrored pairs of cells, 35.5 um apart. The two cells of a pair share one output diffusion, so every PU and PD cell has half a drain area and no long drain edge on its node, as the note on cascode drains asks for PDF. Each cell has its own steering copy below it, and an m=2 or m=4 group is drawn as that many copies whose outputs are joined. The cells and the steering copies meet in a channel of metal2 tracks (gt, gd, rst, rst_b, vb and pk, top to bottom), with every vertical in metal3. Every slice is the same cell (cisar_dac_slice_up or cisar_dac_slice_dn) in one of two mirror images, so every cell sees the same wire on out, gt, gd and its park and bias lines, and only the group tracks differ in length. The select lines and the strobe line of each set run in a second channel below the steering copies, and the three sets have the same strobe wiring.

The node of each set leaves every pair upwards between the two C_ic plates and runs in metal4 along the top of its row, above the cells and away from the switching lines in the channels below them. At the left end it meets C_inj, the T-switch and the trim capacitor, whose top pin faces the row. At the right end it runs to the capacitor array, which is mirrored so that its node columns face the rows, and the hold capacitor (four 11.1 um plates) stands below the array. The shared nets (vdd, vss, vbn, vbp, vpc, vcm, vpku, vpkd, pre_fine and pre_fine_b) are metal3 columns between the rows and the trim capacitors, and those of the park continue its own pin columns from below. Each set's strobe inverter pair stands at the left end of its select channel.

| node | extracted capacitance (fF) |
|---|---|
| puc | 112.6 |
| puf | 73.0 |
| pdf | 74.2 |
| vs | 39.9 |
| pix | 65.0 |

These are the sums of the capacitors on each node in the netlist that the sign-off's pex wrote on d2acac5 (extracted layout, wiring and coupling, without the MIM devices). They include the trim tops and the array's tracks. C_inj and the trim range have not been sized again for them, and fs_drift has not been run on the extracted DAC.

The first drawing had six DRC errors in Magic. The rst vias beside the park gate contacts left metal1 notches (filled), the vias to the bottom plates of C_inj and of the hold capacitor sat within 0.1 um of capm (moved out beside the plate), a via3 landed on a dummy capm of the array (replaced by the array's own dummy tie) and C_inj's vss strap ran 0.08 um from the T-switch's vpc strap (moved down). The first LVS found 24 nets of one device each. The dmy pins of the cells were left open, so vdd lacked 8 nfet and vss 16 pfet terminals. dmy now drops in metal3 to the tap rail below each cell after a short metal2 jog past the gd via, which moved rst and rst_b to the right and widened the pair pitch from 35 to 35.5 um.

`layout/lvs_netlist.py` writes an instance of a drawn cell with m=N as N instances, because the layout draws N copies. The ports are labelled on the metal of the cells they reach (cal bits on the trim capacitors' pins, sel and strobe lines on their channel tracks, vs on the array's column), since the level above is not drawn yet.

## Trim range against the extracted cells

The trim table was searched on the schematic, whose DAC nodes carry a few femtofarads of estimated wiring. With every drawn cell extracted and the DAC level still wired by `spice/cisar_dac.spice` (runs by hand of `signoff sim` on a copy of `signoff/cisar.toml` that gives the nine cells their layout keys, commits 3d32e4f and fb4a5fc), the table no longer fits. At tt, `fsdrift` read a full scale of 508.3 mV at 27 C against 641.1 mV on the schematic, with PDF/PUF at 1.039 and PUC/PUF at 59.6, and stopped at its 20-minute limit after the -40 C point (531.3 mV, 4.5 % above 27 C, against 1.1 % on the schematic). With only the array extracted it read 598.7 mV and drifted 3.56 % (schematic 3.62 %), so the array alone moves the full scale but not the drift.

The trim search on the extracted cells takes about 10 minutes per point, and its first five points (all codes 64, each set 16 codes higher, then the first Newton step) were run at tt and ff_hot:

| corner | codes puc/puf/pdf | LSB (uV) | PDF/PUF | PUC/PUF |
|---|---|---|---|---|
| tt | 64/64/64 | 511.9 | 1.084 | 59.32 |
| tt | 64/80/64 | 512.0 | 1.152 | 63.05 |
| tt | 64/64/80 | 511.8 | 1.020 | 59.36 |
| tt | 80/64/64 | 482.1 | 1.083 | 56.03 |
| ff_hot | 64/64/64 | 506.5 | 0.801 | 59.62 |
| ff_hot | 80/64/64 | 479.8 | 0.800 | 56.60 |
| tt | 11/34/56 | 657.5 | 0.990 | 65.61 |
| ff_hot | 2/27/0 | 658.0 | 0.899 | 64.92 |

The search's next steps were 25/40/59 at tt, below the middle half of the range that the trim_puc_tt row asks for, and 17/38/0 at ff_hot, where the PDF code already sits at the end of its range with PDF/PUF at 0.899, so the PDF trim can no longer reach 1.0 at ff. The runs were stopped there for time. The extra capacitance of the drawn DAC nodes (about 39 fF on each trim top, up to 40 fF on vs and 1.1 fF per cell on ic) takes up most of the trim range, so C_inj of each set must be sized again once the top level is drawn and extracted, before fs_drift on the extracted DAC means anything.
## Cascode drains on the floating nodes

The eight cascode drains on each DAC node set most of its droop at ff_hot. A DC deck of one 0.42/1 um device at ff, 1.98 V and 125 C (drain at 1.98 V, gate 0.15 V below its source, the kit's models and ngspice's gmin of 1e-12 S) splits the drain current of an NMOS with the symbol's junction terms as follows:

| part | current (pA) |
|---|---|
| gmin across the drain junction | 2.0 |
| drain area, 0.42 by 0.29 um | 2.5 |
| isolation edge of the drain, 1.0 um (pd less W, permod 1) | 4.5 |
| channel | 0.02 |

The junction current does not depend on the reverse bias, so a lower park level or output level removes only the gmin part. The kit's models give no junction current along the gate edge (a drain with pd equal to W reads none), so the isolation edge is what counts. At the same point nfet_01v8_lvt reads 7.3 pA without gmin, nfet_g5v0d10v5 3.5 pA, pfet_01v8 7.3 pA (drain 1.58 V below its well) and pfet_g5v0d10v5 0.17 pA. The PMOS drain current is almost all edge, while the NMOS drain current is half area and half edge.

A drain shared with the neighbouring cell (two cells mirrored, so their cascodes sit either side of one drain diffusion on the node) gives each cell half the area and only the two short edges, 0.29 um. In the cell that is ad = W · 0.29 / 2 and pd = W + 0.29, and the NMOS drain then reads 2.6 pA without gmin. Every cell of a set drives the same node, so any pairing works, and the layout of cisar_dac must place the eight PD cells of PDF as four mirrored pairs for these terms to hold. No narrower cascode is possible, because 0.42 um is the kit's minimum width, so 2.6 pA is the least that an nfet_01v8 drain on the node can leak here.

Hand-run copies of the `droop` deck that `signoff sim` wrote at ff_hot on 0adff7a (schematic, trim codes 79, 77 and 17 at ff, signed change over the 8 us, and gmin=1e-15 added to the options in the last two rows) gave:

| change | vs (LSB) | PUC (mV) | PUF (mV) | PDF (mV) |
|---|---|---|---|---|
| none (`signoff sim`) | 0.36 | +0.492 | +0.097 | -0.991 |
| PD cascode drain shared (also `signoff sim` after the change) | 0.50 | +0.520 | +0.101 | -0.388 |
| PD and PU cascode drains shared | 0.72 | -0.286 | -0.493 | -0.424 |
| PD cascode a stack with a 0.42/1 um lvt upper device, its drain shared (next note) | 0.50 | +0.518 | +0.101 | -0.425 |
| none, gmin 1e-15 | 0.01 | +0.223 | -0.060 | -0.712 |
| PD cascode drain shared, gmin 1e-15 | 0.13 | +0.251 | -0.057 | -0.108 |

cisar_cell_dn now has the shared drain. PUC moves from 0.49 to 0.52 mV and vs from 0.36 to 0.50 LSB with it, through the array that couples the floating nodes. The trim search at ff_hot after the change (`signoff sim` of `trim`) chooses cal_puc, cal_puf and cal_pdf of 79, 77 and 17, the codes of `trim/codes.spice`, with an LSB of 628.37 uV, a PDF/PUF ratio of 1.0046 and a PUC/PUF ratio of 64.355. At tt it chooses 70, 71 and 81 (LSB 626.1 uV, PDF/PUF 0.9977, PUC/PUF 63.913) and at ss_cold 62, 65 and 121 (625.67 uV, 0.9999, 64.00), again the table's codes. The change removes only about 0.1 fF of junction from each PDF cell. `cell_charge` with the change reads a pd_flat of 1.906 % at tt, 1.852 % at ss_cold and 2.197 % at ff_hot and a PD charge of 3.054, 4.184 and 2.046 fC, against 1.892 % and 3.054 fC at tt before (`signoff sim`), so the charge is unchanged within the bench's scatter.

`cell_temp` after the change reads a PD change of 0.425 % at tt, 0.950 % at ss_cold and 0.772 % at ff_hot (0.42, 0.96 and 0.755 % before), and `cell_timing` at ff_hot reads first_pd_pct 0.027 and first_pu_pct 0.266 (0.106 and 0.258 before), each `signoff sim` on the schematic and within the scatter that earlier notes give for these benches.

PDF still droops 0.39 mV against 0.26 mV. Eight drains of 2.6 pA and eight gmin terms of 2 pA put about 37 pA on the node, and only the balance with the PDF T-switch brings the figure as low as it is. gmin alone is 16 pA on each node, close to the whole 20 pA budget. With gmin at 1e-15 the shared drain meets all four droop rows in the same deck, so ngspice's default gmin decides droop_pdf and droop_puc here. It is not a leak of the circuit, but the solver setting is common to the benches, so it is left as it is. A thick-oxide cascode leaks less: nfet_g5v0d10v5 in place of M2, 0.42/1 um with the shared drain, brings PDF to 0.223 mV in the same deck at gmin 1e-12. With the present vbn, which comes from a replica of the thin-oxide device, it ends a firing about 0.17 V lower, so the PD charge falls to 0.92 fC and pd_flat rises to 2.74 % (hand-run `cell_charge`, tt). It needs its own replica in cisar_bias and a park level that tracks it, so it was not taken.

The PU cell keeps its own drain. Sharing it moves PUC from +0.49 to -0.29 mV, which meets droop_puc, but PUF then droops -0.49 mV against 0.27 mV, because the open trim plates of PUF pull it down by about as much as the PU drains pushed it up. The PU drains are therefore not the only leak on PUC and PUF, and both nodes meet their rows only where the drains and the open plates of cisar_calcap cancel. A PU cascode drain small enough for PUC leaves PUF to the plates, so the plate leak must fall first.

## Charge slope from the cascode's DIBL

The slope of the charge over the node's range is the cascode's drain-induced barrier lowering at the end of a firing. In a hand-run copy of `cell_charge` at tt (schematic), t ends a PD firing 4.4 mV higher with out at 1.80 V than at 1.18 V, and ends a PU firing 1.8 mV apart between out at 0.06 V and 0.95 V. Each shift times C_ic plus C_t (about 11 fF) gives the whole change of the charge, 0.059 fC (1.9 %) for the PD cell and 0.020 fC (0.69 %) for the PU cell. A DC deck at tt, with each device run as a follower at 2 nA per 0.42/1 um of W/L and its drain stepped by 0.7 V, shows the same shift at the cells' sizes (5.1 mV for nfet_01v8 and 1.3 mV for pfet_01v8 at 0.42/1 um). The shift does not fall steadily with length in the kit's bins: at W 0.42 um the NMOS reads 5.0, 5.1, 8.4, 4.5 and 2.1 mV at L 0.5, 1, 2, 4 and 8 um, which is why the longer cascodes of the earlier note were worse. The PMOS reads 0.4 to 0.6 mV at W 1.0 um and L 1.2 to 2 um.

A stacked PD cascode shields the lower device, which sets the end level, only if the upper device needs about 0.1 V less gate drive, so that the lower one stays saturated in weak inversion. An nfet_01v8_lvt upper device does that with the lower device unchanged (0.42/1 um, gate vb), and the middle node m is parked at pk with t, because a floating m is recharged from out for microseconds after each firing (late charge from the injection cells). Copies of `cell_charge` run by hand (tt unless stated, schematic, with the shared drain above on the upper device) gave:

| PD cascode | q_pd_fc | pd_flat_pct |
|---|---|---|
| single 0.42/1 um (present cell) | 3.054 | 1.89 |
| nfet_01v8 0.42/1 um above the same, m parked | 2.074 | 2.08 |
| lvt 0.42/1 um above, m parked | 2.600 | 0.56 |
| lvt 0.84/1 um above, m parked | 2.448 | 0.89 |
| lvt 1.0/0.5 um above, m parked | 2.518 | 0.56 |
| lvt 0.55/0.5 um above, m parked | 2.623 | 0.47 |
| lvt 0.42/0.35 um above, m parked | 2.664 | 0.47 |
| lvt 0.42/0.5 um above, m parked | 2.658 | 0.46 |
| the same at ss_cold | 3.806 | 0.49 |
| the same at ff_hot | 1.649 | 0.69 |
| lvt 0.42/0.5 um above, m floating | 2.927 | 0.13 |

The same 0.42/0.5 um stack with chgtol 1e-16 and a 0.05 ns step limit read 2.659 fC and 0.454 % at tt. The end level of t now moves by only 0.2 mV over the range, and what is left is the charge that m keeps between its park level and its end level. The end level of m follows out through the upper device's own DIBL (6.3 mV over the range with the 0.42/1 um device), and the change of the charge gives m an effective 1.8 fF. A shorter upper device helps, which points at its gate as much of that, until its own DIBL grows. The stack was not taken into the cell. It misses 0.4 % at every corner, takes 13 % of the PD charge at tt and 19 % at ff_hot (1.65 fC against 2.05 fC), adds a parked node whose level must track temperature as t does (cell_temp_pd was not run), and raised the PDF droop at ff_hot from 0.388 to 0.425 mV. An upper device gate biased about 0.3 V above vb would keep m at one level over the range and remove its term, but the cell has no such bias line.

An upper device gated by gt instead of vb is off between firings and needs no bias line. In copies of `cell_charge` at tt with the lower device unchanged, an nfet_g5v0d10v5 of 0.42/0.5 um read 3.016 fC and 1.27 % with m parked at pk, and 3.020 fC and 0.32 % with m floating, and an nfet_01v8 of 0.42/0.5 um read 3.191 fC and 0.42 % with m parked. A parked m then charges from pk up to vdd less the upper device's V_GS at each firing, so its term (about 1.7 fF, an estimate, times that swing) follows vdd and temperature, and a floating m drifts between firings through its junctions and the lower device and returns the drift to out at the next firing, which the first firing after an idle period would show. Neither was taken.

For the PU cell a wider and longer single cascode helps less than the DC figures promise. Copies of `cell_charge` at tt read a pu_flat of 0.46 % and 2.46 fC for 1.0/1.2 um, 0.45 % and 1.81 fC for 1.0/2 um and 0.58 % and 2.53 fC for 1.26/1 um, against 0.69 % and 2.89 fC for 0.42/1 um. None meets 0.4 %, each moves the end level away from the vbp replica that the park level tracks, so cell_temp_pu would move, and a wider cascode leaks more through its channel when parked. The PU cell was not changed. An lvt upper device is not an option there, because pfet_01v8_lvt needs about 0.37 V less gate drive than pfet_01v8, which would leave it conducting at the park level.
## PU cascode replica of the cell's own geometry

The PU charge bowed up with temperature for three reasons, each read from hand-run copies of `cell_temp` that also print vbp, vpku, i_cap at the end of the fourth firing and the park mirror's nodes (schematic). The sensitivities at tt are -10.8 aC per mV of the end level of i_cap and +1.8 aC per mV of vpku, so the cell behaves as about 9 fF of Ccic and 1.8 fF on t.

The vbp replica Mrp (20 devices of 9/4 um) did not match M2 (0.42/1 um). Their V_SG differed by 84 mV at tt and 27 C, and that difference moved with process, so the swing of i_cap was flat from 27 to -40 C at tt, rose 4.7 mV at ss_cold and fell 3.4 mV at ff_hot.

The park's current sink Msu lost its headroom at ss. Its drain gu sat at 0.08 V at ss and -40 C, because Mru and Mfu had their wells at vdd and their body effect added about 0.15 V to each V_SG. The current through Rru then fell by about 15 % at ss and more when cold, and vpku fell 1.13 mV/K at ss_cold against 0.78 mV/K at tt and 0.57 mV/K at ff_hot.

The resistor's own curvature remains. res_high_po has tc2 = 1.22e-6 /K2 beside tc1 = 5.14e-4 /K (tnom 30 C), so I_REF times Rp rises 6.2 % from 27 to 125 C and falls only 2.9 % from 27 to -40 C. The weak-inversion terms of the replica and of M2 take out less than half of that curvature. The bias's 0.5 uA also moves by -1.0 % at -40 C and +1.4 % at 125 C (tt), through the drain of Mnc, and that moves the swing by about 5 mV.

Each attempt below is a hand-run copy of `cell_temp`, the PU change at -40 C and at 125 C against 27 C in %, with q_pu at 27 C and tt. Rows 7 and 8 are `signoff sim` of `cell_temp` on the committed schematic.

| attempt | change | q_pu tt (fC) | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | the bias and park before this round (CI cdb0454 figures) | 2.887 | +1.11 / +3.63 | +4.56 / +0.93 | -0.23 / +4.61 |
| 1 | Mrp 72 devices of 0.42/1 um, Rp 855 um; Mpr a quarter of Mrp (18 devices) and Rpr four times Rp, so the park's current stays I_REF/8 | 2.851 | +0.33 / +2.62 | +1.94 / +1.54 | +0.26 / +2.73 |
| 2 | 1 with Mru and Mfu in their own wells (bulk at source) | 2.842 | +0.05 / +2.71 | +1.38 / +2.00 | +0.03 / +1.59 |
| 3 | 2 with Mrp 96 devices, Rp 877 um | 2.792 | +1.06 / +1.94 | +2.39 / +1.12 | +1.06 / +0.87 |
| 4 | 2 with Mrp 120 devices, Rp 894 um | 2.754 | +1.82 / +1.37 | +3.19 / +0.44 | +1.87 / +0.37 |
| 5 | 3 with Rp 897 um and the park's NMOS mirrors 4/8 um in place of 2/4 um | 2.884 | +0.85 / +2.19 | +2.13 / +1.35 | +0.84 / +1.12 |
| 6 | 3 with Mrp and Mpr hvt devices, Rp 550 um | 2.019 | -5.09 / +16.19 | -3.11 / +14.15 | -5.26 / +14.71 |
| 7 | 3 with Rp 897 um (commit 8e58ce8) | 2.886 | +0.89 / +2.09 | +2.15 / +1.30 | +0.90 / +1.05 |

Attempt 1 keeps the park's currents apart from the replica. Attempt 7 of the earlier round (charge left at the end of a PU firing) changed Mrp's density while Mpr stayed a copy of the old device, so its currents, vpku and vpkd moved with it. With Mpr a quarter of Mrp of the same device, and Rpr four times Rp, Mpr carries exactly a quarter of Mrp's current, and vpku and vpkd move by less than 2 mV. The own wells of attempt 2 raise gu to 0.20 V at ss and -40 C, and the spread of the -40 C figure over process falls from 4.8 to 1.4 points. The replica's density (attempts 3 and 4) tilts the charge against temperature by about 0.9 points at each end per factor of 1.33. The longer mirrors of attempt 5 changed nothing outside the bench's spread, and the hvt replica of attempt 6 has a V_SG slope unlike M2's. Attempt 7 is kept. Against attempt 0 it takes cell_temp_pu from 3.63, 4.56 and 4.61 % to 2.09, 2.15 and 1.05 % at tt, ss_cold and ff_hot. cell_temp_pd reads 0.59, 0.94 and 0.77 % against 0.42, 0.96 and 0.755 %. The tt figure lies within the bench's spread of 0.37 to 0.57 % noted for an unchanged PD side.

A hand-run copy of the tt deck at reltol 1e-5 and chgtol 1e-16 reads a PU change of +0.91 % and +2.13 % and q_pu of 2.885 fC at 27 C, against +0.89 %, +2.09 % and 2.886 fC at the sign-off setting, so these figures do not rest on the solver setting. The same run reads vpc at 0.302 V at tt and 27 C.

What is left is curvature, about 2.0e-4 /K2 of the charge at tt and 2.75e-4 /K2 at ss_cold, and a tilt alone can bring that only to about 1.3 and 1.8 %. Of that curvature, about 7.8 aC/K2 comes from the swing (Rp's tc2) and -1.6 aC/K2 from vpku at tt. No kit resistor in ngspice has a negative tc2 large enough to help, and I_REF times Rru in the park would have to be about 3 V to cancel the swing's curvature through the 1.8 fF on t.

## vpc at the slow process and 125 C

vpc is 0.5 uA times Rpc between a replica and a flipped follower, so it follows the resistor's sheet corner and its temperature coefficient. At the locked corners the resistor corner and the temperature work against each other, but at ss, 1.62 V and 125 C they add, and vpc read 0.381 V against 0.36 V. Rpc is now 610 um (660 um before), which sets vpc about 8 % lower. `signoff sim` of `cell_charge` at ss_cold with the temperature at 125 C now reads 0.353 V (schematic, 8e58ce8). At tt and ff_hot it reads 0.302 V and 0.284 V, vcm is unchanged at 0.888 V and 0.838 V, and pu_flat reads 0.68 % and 0.74 % (schematic, 8e58ce8). The lower level narrows the room above the 0.25 V floor at the corners with low passives. By the ratios of the crossed-corner table, ss_rclow_27 falls to about 0.25 V and ss_rclow_cold to about 0.24 V, while ff_cold_1v62_rchigh, ff_rchigh_27 and ff_rchigh_cold move inside the window and ff_rchigh_hot stays above it (estimates from that table, not runs). A level set only by I_REF times one resistor cannot meet the whole window over both sheet corners and the full temperature range, because those alone span a factor of 1.46 against the window's 1.44.

## Full-scale drift with the cascode replica

The trim search was run again on 8e58ce8 (`signoff sim` of `trim` at each corner, schematic). It chose cal_puc, cal_puf and cal_pdf of 70, 71 and 81 at tt, 69, 73 and 121 at ss and 64, 62 and 19 at ff. `trim/codes.spice` still holds 70, 71 and 81, 62, 65 and 121 and 79, 77 and 17. `fsdrift` was run on a table with the new codes. Under the machine's load its decks took longer than the bench's 20 minutes, so `signoff sim` stopped the tt run after its 27 and -40 C points. The figures below are those of the decks that `signoff sim` wrote, run by hand with ngspice beside signoff's `.spiceinit`. The ss_cold and ff_hot decks take the corner's header and the new codes, and the tt deck's 125 C point comes from a copy with only 27 and 125 C in its loop.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| full scale at 27 C (mV) | 639.78 | 640.27 | 638.50 |
| drift_pct | 2.03 (3.61) | 2.10 (4.54) | 1.03 (4.78) |
| pdf_ratio_drift_pct | 1.36 (2.73) | 1.84 (4.11) | 1.24 (5.11) |
| puc_ratio_drift_pct | 0.12 | 0.11 | 0.27 |

The figures in brackets are those of the previous bias and park. The full scale lies 0.93, 2.10 and 0.97 % high at -40 C and 2.03, 1.40 and 1.04 % high at 125 C (tt, ss_cold, ff_hot). The PDF/PUF ratio falls by 0.74, 1.84 and 0.55 % at -40 C and by 1.36, 0.05 and 1.24 % at 125 C. Both follow the PU charge's bow (previous note), and the PUC/PUF ratio stays within 0.3 %. fs_drift and drift_pdf_ratio stay open.

## gmin in the droop bench

ngspice puts its gmin (1e-12 S by default) across every junction, about 2 pA for each drain at ff_hot, 16 pA on each DAC node against its 20 pA budget (note on cascode drains above). No cell fires in `benches/droop.sp`, so the cells' solver setting does not bind it, and the deck now runs at gmin 1e-15. The figures no longer move with gmin there. On the circuit with the shared PD drain and the earlier bias and trim table (`signoff sim` of `droop` at ff_hot for 1e-15, and the deck it wrote run by hand for 1e-16 and 1e-14, schematic):

| gmin | vs (LSB) | PUC (mV) | PUF (mV) | PDF (mV) |
|---|---|---|---|---|
| 1e-12 (default, `signoff sim` before the change) | 0.50 | 0.520 | 0.101 | 0.388 |
| 1e-14 | 0.136 | 0.254 | 0.056 | 0.111 |
| 1e-15 | 0.133 | 0.251 | 0.057 | 0.108 |
| 1e-16 | 0.133 | 0.252 | 0.058 | 0.108 |

The whole-converter and cell benches keep the default gmin, so their figures at ff_hot still carry the extra leak.

## The cascode replica, the shared PD drain and the trim table together

The PU cascode replica with the scaled park reference and the shared PD cascode drain were merged, and each bench they touch was run again with `signoff sim` on the merged circuit, one bench and corner at a time (schematic). The trim search chose 70/71/81 at tt, 69/73/121 at ss_cold and 64/63/19 at ff_hot, one PUF code above the replica's own search at ff, and `trim/codes.spice` holds those codes.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| conversion at 10 / 320 / 630 mV (err_lsb) | 0.99 / 0.84 / 0.68 | 0.66 / 1.24 / 2.81 | 2.13 / 2.08 / 0.04 |
| full scale of the DAC-only run (mV) | 639.8 | 653.7 | 645.1 |
| fsdrift: drift_pct / PDF/PUF / PUC/PUF (%) | 2.03 / 1.39 / 0.10 | 2.10 / 1.88 / 0.09 | 1.04 / 1.31 / 0.24 |
| cell_temp: PU / PD (%) | 2.12 / 0.47 | 2.15 / 0.93 | 1.04 / 0.83 |
| cell_timing: first PU / first PD / late PU (%) | 0.364 / 0.042 / 0.005 | 0.255 / 0.068 / 0.001 | 0.519 / 0.093 / 0.003 |
| cell_charge: PU / PD flatness (%), vcm / vpc (V) | 0.71 / 1.83, 0.888 / 0.302 | 0.67 / 1.85, 0.813 / 0.322 (vpc 0.353 at 125 C) | 0.74 / 2.27, 0.838 / 0.284 |
| solver: PUF / PDF (%) | 0.029 / 0.076 | | |

The conversion now meets 3 LSB at every corner and level, where CI cdb0454 read 3.31 and 4.30 LSB at ss_cold and 3.38 LSB at ff_hot, because the full scale moves less with temperature. The largest error, 2.81 LSB at ss_cold and 630 mV, leaves little room, and it follows the PDF/PUF ratio's fall of 1.88 % at -40 C. Two rows lost ground. The first PU firing after idle is 0.364 % off at tt and 0.255 % at ss_cold, against 0.161 % and 0.088 % before. The park followers now sit in their own wells and vpku lies a few mV lower, but the cause of the change was not found. At ff_hot, with gmin 1e-15 in the droop bench, PUC droops 1.12 mV and PUF 0.47 mV (0.38 and 0.27 mV allowed), where PDF now meets its row at 0.20 mV. The PU drains of the parked cascodes used to offset the pull of the open trim plates of cisar_calcap on PUC and PUF, and with the replica's lower park level at ff and 125 C they offset less. With cal_puf at 62 PUF droops 0.26 mV and at 63 0.47 mV, so the open plates set the figure, and their leak must fall before the PU drains are lowered further.

## Trim search from the stored table

The sign-off of 47e8239 did not finish within CI's 120 minutes. Each trim search began at code 64 in every set, measured the 3 by 3 sensitivities with a step of 16 codes in each set and then took up to three Newton steps: six or seven runs of the DAC deck, 44 to 51 minutes per corner on this machine (`signoff sim` of `trim` on the final circuit, eight runs sharing the machine), the largest cost in CI after the whole-converter runs.

The search now starts at the codes that `trim/codes.spice` holds for the corner's process and steps with nominal sensitivities, those of the full searches at tt on the final circuit (d ln(figure)/d code: LSB -0.00404 per puc code; PDF/PUF +0.00376 per puf code and -0.00369 per pdf code; PUC/PUF +0.00379 per puf code and -0.00375 per puc code; the ss and ff searches measured them within 12 %). A step that halves the worst error is kept. Where a step brings no such gain and the best point is still more than half a code from a target, the sensitivities are measured there with the old steps of 16 codes, and the search goes on with them, so a table far from the circuit's codes is still found (tests in `tests/test_trim.py`, among them a DAC whose figures rise with the code, against which the nominal sensitivities point the wrong way). On the final circuit the search took one run at tt and ss_cold and two at ff_hot, and chose the table's codes with the same figures as the full searches (70/71/81, 69/73/121 and 64/63/19; `signoff sim` of `trim` on the final circuit, schematic). Its second run at ff_hot, at 63/63/20, read an LSB of 631.45 uV against 623.53 uV at 64/63/19: one puc code moved the LSB by 1.3 %, not the nominal 0.4 %, because 63 against 64 switches every bit of the binary trim capacitor, so the search kept 64/63/19.

## Solver setting with a looser relative tolerance

ngspice's truncation-error tolerance for a charge is reltol times the larger of the charge and chgtol, so below chgtol the floor is reltol times chgtol, and most charges of the cells' and kit gates' devices lie below 1 fC. Runs by hand of the bench `solver` (tt, schematic, reference 33.8635 mV PUF and 33.9417 mV PDF per firing) and of the tt conversion deck stopped 1 us after the start (the first 3 us: OP, idle, the clock's first cycles and the start of the reset sample), all at a 2 ns step limit and with six to eight runs sharing the machine, show that the floor sets both the time points and the charge:

| setting | floor (C) | PUF | PDF | points / iterations, first 3 us |
|---|---|---|---|---|
| reltol 1e-4, chgtol 1e-15 (the setting before) | 1e-19 | -0.029 % | +0.076 % | 5,515 / 22,587 |
| reltol 2e-4, chgtol 5e-16 | 1e-19 | -0.032 % | +0.074 % | 5,281 / 21,193 |
| reltol 3e-4, chgtol 3.3e-16 (tried) | 1e-19 | -0.008 % | +0.019 % | 5,098 / 20,340 |
| reltol 1e-3, chgtol 1e-16 | 1e-19 | -0.41 % | +0.60 % | 4,598 / 18,283 |
| reltol 1e-3, chgtol 1e-17 | 1e-20 | +0.007 % | -0.18 % | 6,159 / 23,285 |
| reltol 1e-4, chgtol 1e-15, 4 ns step limit | 1e-19 | +0.028 % | +0.112 % | 4,920 / 21,398 |

At the same floor, a relative tolerance of 3e-4 takes 8 % fewer points and 10 % fewer iterations, and the charge of a set stays within the solver rows' 0.1 % (`signoff sim` of `solver` at that setting: 0.0075 % and 0.019 %). The tt deck took 164 s against 177 s for the setting before, side by side on the same machine. Over whole conversions (the same decks run by hand at both settings, schematic) the codes did not move: ss_cold at 630 mV read 984 at both (2.60 against 2.81 LSB, the DAC-only full scale 653.9 against 653.7 mV), and tt at 320 mV on the earlier circuit of `make reference` read 513 at both; the looser setting took 49,681 and 47,856 accepted points and 220,896 and 209,322 iterations against 52,711 and 234,244 for the tt run at the setting before. `cmp_step` (all decisions right at the three corners), `cell_timing` (first PU 0.394, 0.249 and 0.508 %, first PD 0.004, 0.037 and 0.087 %) and two samples of `offset` (within 3 uV) also held.

The setting was not taken. In a clean-clone run of `.ci/run` at reltol 3e-4 (eb7b56e, stopped once the drawn-cell configuration had ended), that configuration's first PD firing after idle read 0.237 % on its schematic item against its 0.2 %, where the main configuration's `cell_timing` read 0.004 % for the same figure at the same setting and corner, and the setting before had met it in CI. The first firing after idle is the most fragile figure of the cells (the numerical spread of about 0.1 % noted under park lines as flipped voltage followers), and a faster setting that moves a met row across its limit needs that figure settled first. trtol (1 and 50), itl4 (4 and 40) and the DAC bridges' edge (30 and 300 ps) left the points of the first 3 us unchanged, abstol 1e-11 and vntol 1e-5 changed them by under 1 %, and a 4 ns step limit moved the PDF charge past 0.1 %. For the sequencer's replay in the supply bench, chgtol 3e-14 raised its current by 4 % (4.113 against 3.952 uA at 320 mV), and reltol 3e-4 with chgtol 1e-14 let its counter take two states in one edge (1017 against 513), so the replay states its reltol of 1e-4 itself.

## Truncation tolerance with the sequencer in d_cosim

ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE device, and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"), unless the control variable xtrtol is set. The conversion, test-mode and supply decks carry the sequencer in d_cosim and its bridges, so every one of their runs took its time steps at trtol 1, while the solver setting had been chosen on `benches/solver.sp` and the cell benches, which hold no XSPICE device and ran at trtol 7. The same override explains why trtol 1 and 50 left the points of the first 3 us unchanged in the study of the looser relative tolerance above. The sign-off runs of `benches/adc_bench.py` now set xtrtol to 7, so the whole-converter decks take the setting that the study chose. `make reference` keeps ngspice's trtol of 1, which is tighter.

Runs by hand of the first 2.4 us of the tt deck at 320 mV (the deck that `signoff sim` wrote at 0de1433, schematic, clock from 1.5 us, three to six runs on the machine) show the effect. An idle cycle is one with the clock running and nothing firing.

| change to the sign-off setting | accepted points | points per idle cycle | analysis time |
|---|---|---|---|
| none (trtol 1 by the override) | 3,815 | 368 to 391 | 82 to 116 s |
| xtrtol 7 | 2,468 | 209 to 221 | 58 s |
| reltol 1e-3, chgtol 1e-16 (same floor) | 3,213 | 297 to 308 | 69 s |
| chgtol 1e-14 | 2,538 | 217 to 228 | 59 s |
| chgtol 1e-13 | 1,775 | 128 to 133 | 45 s |
| the 43 static inputs (test code, trim bits, test_en) from ideal sources in place of kit inverters | 3,637 | 345 to 366 | 106 s |
| the strobe delay's RC driven from clk without its buf_1 | 3,595 | 336 to 362 | 112 s |

Whole runs with xtrtol 7 (`signoff sim`, schematic, five to seven runs on the machine) read the same codes as the clean-clone run of 07ec30c at trtol 1, in about half the time:

| run | code at xtrtol 7 | code at trtol 1 (07ec30c) | accepted points | analysis time of adc.sp |
|---|---|---|---|---|
| conversion, tt, 320 mV | 513 (0.84 LSB) | 513 (0.84 LSB) | 28,866 against 52,591 | 920 s against 1,789 to 1,879 s |
| conversion, ss_cold, 630 mV | 984 (2.81 LSB) | 984 (2.81 LSB) | 29,738 | 957 s |
| conversion, ff_hot, 10 mV | 18 (2.13 LSB) | 18 (2.13 LSB) | 28,407 | 894 s |
| testmode, tt, 530 | 422 | 420 | 30,588 | 1,007 s |
| supply, tt, 320 mV | 513, 16.058 uA (sequencer 4.001 uA) | 513, 16.05 uA (4.00 uA) | 28,866 | 907 s, and the replay deck 26 minutes of wall time |

The DAC-only full-scale run of each conversion holds no XSPICE device and did not change. `make reference` on the same commit (trtol 1, chgtol 1e-16, 0.5 ns step limit, 102,085 accepted points, 2,518 s) also reads 513 at tt and 320 mV, against an ideal 512.21 from a full scale of 639.7 mV (0.79 LSB), so the sign-off setting's code agrees with the reference exactly. The two bench changes in the table above save another 5 to 6 % of the points each and were not taken: the trim and test-code inputs stay behind kit inverters as the imager drives them, and the strobe delay keeps its input buffer.

## Sequencer reset and timing

Every register that an output reads is reset by rst_n, except sum[8:0] and stopped. The code reads only sum[10:9] until a conversion has written the rest, because the clamp bits reset to 11 and the code then reads 0, and stopped is read only in the coarse phase. The release of rst_n needs no synchroniser: while the sequencer idles with start low, every register's next state equals its reset value, so a release close to a clock edge cannot leave a register in another state. start must therefore be low for one cycle around the release.

The reset testbench (`rtl/tb/cisar_seq_reset_tb.sv`, run by `benches/seq_reset.py`) applies rst_n to the RTL in 22 cases. Three start from power-up: reset held from time 0, a 40 ns pulse after two cycles with every register unknown and the clock running, and a reset with the clock stopped. Nineteen fall inside normal and test-mode conversions, in every phase, some while the strobes are high. cmp is unknown until the latch's first decision, as at power-up. After each release the 37 output bits are sampled three times in each of four cycles, and every bit that is x or z in any sample is counted once. The bench `seq_reset` prints the sum over the cases as unknown_outputs.

| case group | cases | unknown_outputs (RTL) |
|---|---|---|
| power-up | 3 | 0 |
| normal conversion | 14 | 0 |
| test-mode conversion | 5 | 0 |

The planted fault `sum_clamp_unreset` removes the reset of sum[10:9]. The code then stays unknown after the three power-up cases and after resets in cycles 2, 13 and 15 of a conversion, before the first write of the sum, and the bench reads 60.

### Constraints

The flow (`flow/config.mk`, `flow/cisar_seq.sdc`) runs the stock ORFS flow for sky130hd with CORNERS = slow fast. The slow corner is the kit's ss_n40C_1v60 library (ss_cold) and the fast corner its ff_100C_1v95 library (ff_hot), the two corners at which the strobe delay is known. `flow/seq_flow.py` then times the routed layout with the flow's extracted parasitics in one OpenROAD session for each corner, with a 5 % derate on every cell and net.

| item | constraint |
|---|---|
| clk | 125 ns |
| clk_dly | 125 ns, source latency 7.6 ns at the slow corner and 3.5 ns at the fast one (the strobe delay of cisar_core at ss_cold and ff_hot, 7.69 and 3.54 ns, rounded down) |
| latch_clk | generated clock on the port, from clk through the clock gate |
| uncertainty | 0.2 ns setup, 0.05 ns hold |
| start, test_en, test_code | 0.5 to 40 ns after clk |
| cmp | 0.2 ns to its latest decision in a conversion after latch_clk at the pin: 1.5 ns at the slow corner and 1.0 ns at the fast one (design notes, comparator decision against the strobe delay) |
| rst_n | at most 10 ns to every register, no removal check |
| tg, az, pre_*, tx, sel_* | settled 0.3 ns before clk_dly rises |
| inj_puc, inj_puf, inj_pdf, prst | gating input settled before clk_dly rises |
| code, done | 0 to 40 ns before the next clk edge |

The step direction follows cmp into the injection strobes within the cycle in which the latch decides, so every path from clk or latch_clk to clk_dly has a setup multicycle of 0. The strobes and the levels must settle before clk_dly rises after the same clock edge, not one period later. In the RTL the decision reaches the inj_puf, inj_pdf and inj_puc strobes, and the sel lines follow the phase count alone. OpenSTA infers no gating check where clk_dly passes through a kit NOR to an output port, so the gating input of each strobe is checked at the port against the rising edge of clk_dly, which is conservative by the gate's own delay, and the clock's own path through the gate is no data path. The flow loads both corners in one session and repairs against the slow strobe delay. The fast corner's 2.2 ns is applied only when that corner is timed alone (SEQ_CORNER).

### Results

Every figure below is from the routed layout of one `signoff sim` run of `seq_flow` with the three-stage strobe delay (slow and fast corners each timed alone, on the circuit with the three-stage strobe delay below; the clean-clone run of f5ba202 reads the same), except unknown_outputs, which is from the RTL (`signoff sim` of `seq_reset`).

| figure | value |
|---|---|
| unknown_outputs | 0 |
| route_violations | 0 |
| setup_slack_slow_ns | 0.749 (inj_puc) |
| hold_slack_slow_ns | 0.168 |
| setup_slack_fast_ns | 0.527 (inj_puc) |
| hold_slack_fast_ns | 0.122 |
| free_clock_flops | 8 of 26 registers |

An earlier run of the flow, before cmp took its measured input delay, took 413 s on 2 cores, 216 s of it in detailed routing and 91 s in global routing with its timing repair.

With the single RC stage of commit 2e82685, whose strobe delay was 4.2 ns at ss_cold and 2.2 ns at ff_hot, both setup slacks missed, by -2.418 ns on inj_puf at the slow library and -0.691 ns on inj_puc at the fast one (`seq_flow` on 2e82685). Both were the same-cycle paths from the comparator to the strobes. At the slow corner latch_clk reaches its pin about 3.0 ns after clk does (input buffer, clock tree, clock gate and output buffer), cmp is given 1.5 ns after that, and three to four gates and the output buffer follow (1.9 ns), while clk_dly rose 4.2 ns after clk with no tree in its path. The sel lines missed at both corners and prst at the slow one, on paths from the phase registers to the same deadline. The repair can't close this by sizing, because the clock tree's insertion delay and cmp's own delay alone take more than the strobe delay, so no change of the RTL alone can close it.

The fix is a longer strobe delay in cisar_core. The first RC stage is kept, and two RC stages of opposite polarity follow it (86 and 42 um of 0.35 um res_high_po, each on a 2 by 2 um MIM plate, with a kit inverter after each). The strobe delay from clk to clk_dly at half the supply is now 4.68, 7.69 and 3.54 ns at tt, ss_cold and ff_hot (rising edges, decks of the delay run by hand with the kit models of each corner and the sequencer's input inverter as the load, schematic). The routed sequencer then has 0.749 ns of setup slack at the slow library and 0.527 ns at the fast one, and the sel lines and prst pass with about 1.1 ns. The gates from cmp to the strobes take 2.13 and 0.64 ns, which sets the limits of cmp_before_strobe_slow and cmp_before_strobe_fast at 2.4 and 0.9 ns, and the conversions' least margins are 5.92 and 2.29 ns (table below). The RTL is unchanged.

Failure met: the injection window. A first fix lengthened the single RC stage from 64 to 120 um of poly. The strobe delay became 4.86, 7.15 and 3.88 ns and the flow passed (0.418 ns slow, 0.870 ns fast), but the conversion at ss_cold and 630 mV read code 980 against an ideal 986.89, 6.89 LSB against 2.89 LSB before (`signoff sim` of `conversion`, schematic). The stage's inverter switches below half the supply, so clk_dly falls later than it rises by an amount that grows with the RC, 3.34 ns at ss_cold against 1.76 ns, and the injection window grew by 1.6 ns. The cells' charge follows the window's length, not its position: in the DAC-only full-scale deck at ss_cold (run by hand) a window shifted by 3 ns read 653.691 mV against 653.687 mV, and one 2 ns longer 656.962 mV, 0.50 % more, the same at the reference solver setting (chgtol 1e-16, 0.5 ns step). The two stages of opposite polarity cancel their skews. Equal 64 um stages left the window 0.45 ns longer at ss_cold, so their lengths were swept there, and with the chosen ones the window stays within 0.06 ns of the first stage's alone at every corner (clk_dly falls 0.67, 1.72 and 0.41 ns later than it rises, against 0.73, 1.76 and 0.46 ns). Small plates keep the switched charge low: equal 24 um stages on 25 um2 plates drew 2.9 uA at tt, the chosen ones 1.6 uA, against 1.2 uA for the first stage alone (decks run by hand).

With the three-stage delay (`signoff sim` of the working tree before commit, schematic; the clean-clone run of f5ba202 reads the same figures):

| corner | conversion at 10 / 320 / 630 mV (LSB) | latest cmp after latch_clk (ns) | least cmp_margin_ns |
|---|---|---|---|
| tt | 1.00 / 0.93 / 0.86 | 1.01 | 3.25 |
| ss_cold | 0.34 / 1.28 / 2.89 | 1.30 | 5.92 |
| ff_hot | 2.13 / 1.27 / 1.41 | 0.84 | 2.29 |

The tt conversion at 630 mV moved by one code (1009 against 1008). The latest decisions stay under the 1.5 and 1.0 ns that the constraints give cmp. At tt and 320 mV the supply reads 17.64 uA and the sequencer 4.05 uA (`supply`). Integration after clk_dly falls is about 3 ns shorter at ss_cold than before. The offset, noise and cmp_step decks do not hold cisar_core and were not run again.

### Failures met

- In the first run the flow buffered the ports with clkdlybuf4s15_1, a delay cell of 0.5 to 0.7 ns at the slow corner, and put 41 delay cells on the design. The slow setup slack was -3.037 ns and the fast one -1.009 ns. The delay cells are now on the flow's don't-use list, which gave -1.844 and -0.671 ns with cmp at 1.0 ns, and hold slack above 0.19 ns.
- With both ends of the strobe delay (2.2 to 4.2 ns) applied at every corner, the slow corner was timed against the fast corner's 2.2 ns, and the selects missed by 3.8 ns before any repair. The strobe delay tracks the process, so each corner is now timed with its own value.
- OpenSTA inferred no clock gating check on the kit NOR that gates clk_dly with each strobe's decision, and the strobe paths were unconstrained. They are now checked at the output pins.
- The flow reader first stopped on a setup slack printed as 0.000 and marked VIOLATED (a select at the fast corner). Such a slack now counts as -0.001 ns.

## Trim on the extracted DAC, first runs

The drawn cisar_dac was simulated from its extraction (capacitance only) in the DAC-only benches through a scratch configuration that gives cisar_dac its layout key, with every run one `signoff sim` of `trim`, `fullscale` or `fsdrift` (runs trim_tt_a, trim_ss_a, trim_ff_a, fsdrift_tt_a, fullscale_ext_tt and fullscale_sch_tt_new, kept on the branch extdac) on a copy of this tree whose C_inj plates were sized again for the node wiring (PUC 2 um, PUF 10.8 um, PDF 11.3 um). The copy is not taken, because C_inj and the trim table are shared with the schematic benches (the schematic's tt full scale with those plates reads 1053.7 mV), and because the trim does not fit on the extracted DAC:

| corner | best codes puc/puf/pdf | LSB (uV) | PDF/PUF | PUC/PUF | view |
|---|---|---|---|---|---|
| tt | 0/66/75 | 623.8 | 1.011 | 64.88 | extracted |
| ss_cold | 35/83/127 | 580.0 | 1.043 | 61.37 | extracted |
| ff_hot | 0/25/0 | 497.2 | 0.906 | 49.62 | extracted |

With the schematic's plates and trim table the extracted DAC read an LSB of 402.2 uV at tt against 624.8 uV on the schematic. The node wiring (112.6, 73.0 and 74.2 fF) explains about 15 % of that, so each PU firing of the drawn DAC delivers about a fifth less charge than the schematic's, an estimate from the LSB and not a measured charge. At PUC code 0 the LSB reads 497, 624 and 719 uV at ff_hot, tt and ss_cold, against PUC codes within 6 of each other on the schematic, so the loss depends strongly on the process. `fsdrift` at tt on the extracted DAC with the tt codes above reads a full-scale drift of 7.23 % (638.75 mV at 27 C, 684.90 mV at -40 C, 615.98 mV at 125 C), against 2.03 % on the schematic. The cause of the lost PU charge has not been found; the extracted steering copies, the strobe lines and the park and bias lines of the drawn cells are the places to look. An extracted run of the DAC-only deck took 715 s against 311 s on the schematic for 13 % more points, because the flat netlist adds 3,754 capacitors.

## Charge lost in the drawn cells

The drawn cells themselves deliver less charge than their schematics. In the `cell_timing` run of `signoff run signoff/dac_layout.toml` at tt in run 93a30dc (extracted cells, steering copies and park, cisar_bias from its schematic), a set of eight PU cells delivers 20.33 fC and a set of PD cells 22.11 fC per firing, against 23.02 and 24.04 fC on the schematic in the main configuration's `cell_timing` (run 93a30dc). Runs by hand of the deck that signoff wrote for the drawn cells at commit 82a5ed0 (extracted), each with one group of the extracted capacitors of cisar_cell_up and cisar_cell_dn left out, find the loss in the coupling capacitors between the cells' own signal nets:

| extracted capacitors of the two cells | PU set (fC) | PD set (fC) |
|---|---|---|
| all, as drawn | 20.33 | 22.11 |
| all but the couplings to gt, gd, rst and rst_b | 20.64 | 22.34 |
| all but the couplings to pk | 21.94 | 23.50 |
| only those to vdd and vss | 23.37 | 24.46 |
| none | 23.34 | 23.80 |

The couplings at the cascode's source (t) and at the dummy branch's source (td) decide it: pk to t and to td about 0.33 to 0.42 fF each, t to td 0.24 fF in the PD cell, and ic to t and td, against the 0.2 fF that the schematic estimates for each of t and td to ground. The likely reading, not yet checked by a run, is that node t keeps more of the firing's charge with that capacitance and that the couplings to pk and td let the park line and the dummy branch share it. The gate lines' couplings take only about 1.5 %. A set of PU cells therefore loses about 13 % and a set of PD cells about 10 % in the drawn cells alone, before the top level's node wiring, which is most of the fifth that the first trim runs on the extracted DAC lost. The cells must be drawn again with t and td kept small and apart from pk and from each other, or the estimated loads of the schematic must carry these couplings so that the trim and C_inj are sized for them, before the trim is searched on the extracted DAC.

## Preamp offset at 125 C

With a 2 uA preamp tail, the offset row missed at ff_hot (sigma 0.691 mV over its 30 mismatch samples) and at tt with 1.98 V and 125 C (0.613 mV), against 0.373 mV at tt and 0.288 mV at ss_cold (`signoff sim` of `offset`, 30 samples, schematic; the crossing with `--at temp=125 --at vdd=1.98`). Until the row named its corners, signoff ran its samples at tt alone, so the miss was not seen.

Cause. The auto-zero stores the preamp's own offset, and what is left is the latch's, referred to vs through the preamp's integration gain. pout is held at pref until clk_dly falls, about 70 ns into the cycle, and integrates for the 55 ns left before the latch decides, a gain of about 14 at ff_hot (pout against pref at the latch clock edge, 14.1 mV per mV at vs, from runs by hand of the offset deck without mismatch). gm falls with temperature, so the gain does too. In runs by hand of copies of the offset deck at ff_hot with mismatch in the latch alone (seeds 1 to 16, 12 search steps), the latch gave 0.610 mV of the sigma, and the preamp and the switches about 0.07 mV each (seeds 1 to 8). The latch's kick also matters: at the clock edge it pulls pout down by about 90 mV while pref, a diode node, recovers, so the latch trips with pout 51 mV above pref before the kick.

Sizing the latch and the pout load was tried first, each figure the latch-only sigma of the same 16 seeds at ff_hot with the 2 uA tail:

| change to the latch or its load | sigma (mV) | note |
|---|---|---|
| none | 0.610 | |
| MN1/MN2 2/1 um, MR3/MR4 0.84/0.3 um | 0.469 | |
| the same with MP1/MP2 2/1 um | 0.474 | |
| MN and MP 4/0.5 um, MR3/MR4 0.84/0.3 um (set A) | 0.401 | decision at ss_cold 4.5 ns against 2.4 ns |
| set A, MN 8/0.5 um | 0.383 | |
| set A, MCK 0.42/0.15 um | 0.379 | |
| set A, pout MIM 3.0 um square | 0.377 | noise 368 uV at ff_hot, tau 163 ns |
| set A, input pair 4/1.5 um | 0.386 | mean -8.7 mV |
| set A, input pair 12/1 um, pout MIM 2.4 um square | 0.517 | mean -19.9 mV, tau held at 216 ns |
| set A, 3.9 um square MIM on pref | 0.465 | |

Here the decision time is the time from latch_clk to the falling latch output at 0.6 V with 0.2 mV at vs, at ss_cold without mismatch. Set A doubles it, past the strobe delay, so none of these was taken. What is left after the latch's own devices is its input pair, whose threshold and whose kick onto pout are both referred through the same gm times integration time, and a smaller load on pout raises the gain and the kick alike. A longer integration would move the strobe and prst timing, which also sets the cells' injection window and so their charge and trim.

Fix. The preamp has a third tail unit (MTC, the same W=2 L=4 device as MTA and MTB), so its tail carries 3 uA, and its input pair is 5.7 um wide instead of 6 um. The pair is in weak inversion, so gm rises about in proportion to the current and the latch's offset and kick, referred to vs, fall by the same factor; the latch, the pout load and the timing are unchanged.

The first cut kept the 6 um pair. Its offset was 0.290, 0.248 and 0.439 mV at tt, ss_cold and ff_hot, and 0.413 mV at tt with 1.98 V and 125 C, but the pair's gate, now at 1.5 uA a side, loaded vs more: the DAC-only run of the conversion bench at ss_cold read a full scale of 653.08 mV against 653.74 mV (gain from pix to vs 0.5363 against 0.5390), so the ideal code of a 630 mV conversion rose by one LSB while the code stayed at 984, and `conversion` at ss_cold and 630 mV read 3.81 LSB against 2.81 LSB (`signoff sim` of `conversion`, schematic). The trim search on that circuit kept every code of the table (`signoff sim` of `trim` at tt, ss_cold and ff_hot), because the change is under one trim step. The same DAC-only deck, run by hand with the pair at 5, 4.5 and 4 um, read 655.24, 656.12 and 657.04 mV, so 5.7 um puts the full scale back where the 2 uA preamp had it. With it the conversion at ss_cold and 630 mV reads 2.84 LSB (code 984, full scale 653.72 mV).

With the NMOS-input latch of that time, the 3 uA tail read (`signoff sim`, 30 samples, schematic; the latch is now PMOS-input, see comparator decision against the strobe delay):

| condition | sigma (mV) | mean (mV) | 2 uA tail, sigma (mV) |
|---|---|---|---|
| tt | 0.292 | -1.13 | 0.373 |
| ss_cold | 0.251 | 0.08 | 0.288 |
| ff_hot | 0.442 | -3.39 | 0.691 |
| tt, 1.98 V, 125 C | 0.418 | -2.22 | 0.613 |

The crossing is `--corner tt --at temp=125 --at vdd=1.98`. The first cut (6 um pair) read 0.357 mV at tt with 1.62 V and 125 C, 0.356 mV at ss_cold with 125 C and 0.372 mV at ff_hot with 1.62 V, in the same way. The other comparator rows hold at each locked corner (`signoff sim` of `stability`, `noise` and `cmp_step`, schematic): the phase margin of the AZ loop is 88.2, 85.5 and 104.1 deg at tt, ss_cold and ff_hot (89.1, 69.7 and 103.5 before), the noise estimate 252, 209 and 337 uV (257, 212 and 343 before), and cmp_step decides all four cases right at each. The AZ level of vs falls by about 45 mV at ss_cold, the mirror's V_SG at 1.5 uA a side (0.685 V with the first cut against 0.731 V with the 2 uA tail, offset deck without mismatch; 0.675 to 0.688 V over the 30 samples of the final circuit). From latch_clk to cmp at half the supply, with 0.2 mV at vs at ss_cold without mismatch, the first cut decides in 1.64 ns against 1.53 ns with the 2 uA tail (1.42 against 1.26 ns with 1 mV), runs by hand of the offset deck. The preamp draws 1 uA more from the supply.

Two other changes on top of the first cut were not taken. MN1/MN2 at 2/0.5 um gave 0.375 mV at ff_hot but 1.85 ns for the same decision. MPD/MPO at 2.25/3 um, to hold the mirror's V_SG and with it the AZ level, gave 0.525 mV at ff_hot and a phase margin of 62.5 deg at ss_cold.

The offset deck searches 11 steps (about 25 uV at vs) at a 0.2 ns step limit and stops at the latch's decision, so that the 90 samples fit the sign-off time. On seeds 1 to 4 at ff_hot (2 uA tail), step limits of 0.05, 0.1 and 0.2 ns read the same offsets within one search step, and 11 steps at 0.1 ns read within 12 uV of the 15-step search. On seeds 5 to 12 of the 30-sample ff_hot run, 0.1 and 0.2 ns agree within 0.6 uV. With the first cut of the 3 uA tail, on seeds 1 to 4 at ff_hot, step limits of 0.05 and 0.1 ns and a charge tolerance of 1e-16 against the sign-off 1e-15 read the offsets of the 0.2 ns runs within 0.5 uV (runs by hand of the decks that `signoff sim` wrote). It reports no offset when the search ends at an edge of its window.

## Comparator decision against the strobe delay

With the 3 uA preamp tail, the latch decided too late for the strobes at ss_cold. Over a whole conversion the latest cmp edge came 4.46 ns after latch_clk and 0.60 ns after clk_dly rose (10 mV; 4.11 and 4.20 ns at 320 and 630 mV), while the constraints gave cmp 1.0 ns (`signoff sim` of `conversion` at ss_cold, schematic, commit 52d7535 with the timing measure below added). At ff_hot it came 0.91 ns after latch_clk and 0.91 ns before clk_dly. No bench timed cmp in a conversion, and the offset deck's decision time (1.64 ns at 0.2 mV) is taken at the latch output, not at cmp, and on the pout-above-pref side.

Cause. The latch's NMOS input pair sees pout and pref, which sit at vdd less the mirror's V_SG: about 0.68 V at ss_cold with 1.5 uA a side. When pout falls below pref, the pref-side device alone must discharge its x and o nodes at a V_GS of about 0.66 V, where the lvt device is barely on: runs by hand of the cmp_step deck at ss_cold took 3.1 ns for a residue of 20 mV at vs on that side and 0.86 ns on the other, and 4.3 ns for 0.2 mV. The decision time is in that discharge, not in the regeneration.

Attempts on the NMOS latch, decision time from latch_clk to cmp at half the supply for 1 and 20 mV at vs either side (runs by hand of the cmp_step deck, ss_cold, no mismatch):

| change | decision (ns) |
|---|---|
| none | 0.86 to 3.76 |
| input pair 6/0.5 um | 0.75 to 2.82 |
| input pair 12/0.5 um | 0.85 to 3.35 |
| input pair 12/0.5 um, tail switch 1.68 um | 0.75 to 2.99 |
| input pair 8/0.35 um | 0.74 to 2.71 |
| input pair 6/0.25 um | 0.69 to 2.89 |
| lvt cross pair | 0.83 to 3.87 |
| input pair 6/0.25 um, lvt cross pair | 0.58 to 2.74 (0.2 mV) |

None leaves the 2.1 ns that the sequencer's gates need before clk_dly at ss_cold.

Fix. The latch has a PMOS input pair (lvt, 12/0.5 um), whose V_SG is that of the preamp's own lvt mirror diode less the tail switch's drop, so its drive follows the preamp at every corner: about 0.94 V at ss_cold, where the NMOS pair had 0.66 V. The cross pair is lvt (PMOS 1/0.5, NMOS 1/0.3 um), so that it regenerates at 1.62 V and -40 C, the tail switch is a 3.36/0.15 um PMOS, the reset devices pull o and x to vss, and the output inverters feed a NAND SR latch. The comparator clocks it through a nand2b_1, whose output clk_b is low while latch_clk is high and prst low. Decision times at 0.1 mV from the trip point (runs by hand of the cmp_step deck, no mismatch) and the offset sigma at ff_hot (the 30 samples of the offset run, rerun by hand with the latch replaced):

| PMOS latch | ss_cold (ns) | tt (ns) | ff_hot (ns) | offset at ff_hot (mV) |
|---|---|---|---|---|
| pair 6/0.5, cross pair lvt 1/0.35 and 1/0.15, tail 1.68 | 1.3 (1 mV) | | 0.80 (1 mV) | 0.454 |
| pair 12/0.5, cross pair lvt 1/0.5 and 1/0.3, tail 1.68 | 1.76 | 1.19 | 0.99 | 0.355 |
| the same, tail 3.36 (taken) | 1.49 | 1.02 | 0.86 | 0.368 |
| the same, cross pair 2 um wide | 1.54 | 1.08 | 0.95 | |
| the same, tail 5 um, pair in two fingers | 1.35 | 0.92 | 0.77 | 0.439 |

The first PMOS latch with standard-Vt cross devices took 3.2 ns at ss_cold for 1 mV, which is why the cross pair is lvt.

Failure met: the trip point and the conversion. The new latch kicks pout up when its tail switch closes while pref, a diode node, recovers, which put the trip point 0.50 mV above the AZ level at vs at ss_cold (0.51 mV at tt, 0.66 mV at ff_hot; `cmp_step`), against 0.05, -1.16 and -3.45 mV with the NMOS latch. The reset search's first decision then went the other way, it ended a step or two lower, and the conversion at ss_cold read 1.66 / 3.27 / 4.87 LSB at 10 / 320 / 630 mV against 0.66 / 1.25 / 2.84 before (`signoff sim` of `conversion`). A capacitor from clk_b, which falls at the same edge, to pout takes part of that charge back. With 0.35 fF the trip points were -0.05, 0.05 and -0.09 mV and ss_cold read 0.66 / 1.28 / 2.89 LSB, but ff_hot read 3.13 LSB at 10 mV (code 19 against 15.87). With 0.12 and 0.2 fF both corners hold: ss_cold 0.34 / 1.28 / 2.89 LSB and ff_hot 2.13 / 1.28 / 1.42 and 2.13 / 1.26 / 1.39 LSB (`signoff sim` of `conversion`, schematic, copies of the working tree). 0.2 fF is taken, with trip points of 0.19, 0.24 and 0.23 mV at tt, ss_cold and ff_hot. The conversion error thus moves by up to two LSB with the comparator's trip point through the path of the reset search, and the row at ss_cold and 630 mV stays within 0.11 LSB of its limit. The row runs without mismatch, whose latch offset (sigma about 0.3 mV at vs) moves the trip point by as much; nothing gates the conversion over mismatch yet.

The conversion bench now times every cmp edge of a conversion from the latch clock edge before it, and against the first rise of clk_dly after that edge (`benches/cmp_timing.py`, tests in `tests/test_cmp_timing.py`), and prints cmp_delay_ns and cmp_margin_ns. With 0.2 fF (copies of the working tree, the runs above):

| corner | cmp_delay_ns (latest) | cmp_margin_ns (least) | row |
|---|---|---|---|
| ss_cold | 1.45 | 2.40 | cmp_before_strobe_slow, at least 2.2 ns |
| ff_hot | 0.91 | 0.90 | cmp_before_strobe_fast, at least 0.8 ns |

Each row's limit is the routed sequencer's delay from the cmp pin to the strobe pins at its library (1.91 ns slow, 0.56 ns fast, 5 % derate; `seq_flow` of commit 2e82685, 1.82 and 0.54 ns on 52d7535) plus the 0.2 ns setup uncertainty, rounded up to 0.1 ns. The constraints take cmp's input delay from the latest decision at each library (1.5 ns slow, 1.0 ns fast), so the flow's slack on the paths from cmp now includes the comparator's measured time.

With the PMOS-input latch and 0.2 fF (`signoff sim`, schematic, commit 2e82685): the offset sigma over 30 samples is 0.309, 0.327 and 0.373 mV at tt, ss_cold and ff_hot and 0.378 mV at tt with 1.98 V and 125 C; the noise estimate 248, 206 and 329 uV; the AZ loop's phase margin 87.2, 84.5 and 103.9 deg; cmp_step decides all four cases right at each corner and at the ss_hot and ff_cold_1v62 crossings (trip points 0.12 and 0.34 mV); and the conversion at tt reads 1.00 / 0.93 / 0.14 LSB with its latest cmp edge 1.02 ns after latch_clk and 1.39 ns before clk_dly. The sequencer's routed constraints with the measured cmp delay gave -2.418 ns at the slow library and -0.691 ns at the fast one on the cmp-to-strobe paths (`seq_flow`), which the longer strobe delay closes (sequencer reset and timing).

## Sequencer bench around the model

The bench `seq_bench` (`rtl/tb/cisar_seq_model_tb.sv`, run by `benches/seq_bench.py`) runs cisar_seq against cisar_model at its ideal defaults in Icarus, with no parameter file. A bench pixel holds col at 1.1 V, lowers it by the signal when tx rises and returns it at done. Every conversion is checked cycle by cycle against the conversion sequence at the ports: the latch_clk pulses, which strobe fires, in which direction and with how many cells, the levels and their complements, prst, done in cycle 78 (79 in test mode) for exactly one cycle, the code and its stability while done is high, no unknown output, and 15 quiet cycles after done. Each failed check counts one failure.

| group | cases |
|---|---|
| after reset | 1 |
| every code 0 to 1023, signal in the middle of the code | 1,024 |
| ten signals in each code for codes 0 to 31, 496 to 527 and 992 to 1023 | 960 |
| clamped signals of 0, 640, 700 and -5 mV | 4 |
| test codes 0, 32, 33, 63, 64, 1023, 45, 530 and 1000 at residues of +0.37 and -0.37 LSB | 18 |
| every test code 0 to 1023 | 1,024 |
| residues from -15.27 to +15.33 LSB at 320.5 and 900.5 LSB (code within 1 LSB) | 38 |
| start pulses during a conversion, normal and test mode | 20 |

A residue is a step of col just after AZ opens while the TG is still on, which vs keeps as a comparator offset left after auto-zero would be. The reset search resolves such an offset only to the sign of its closing decision, so it moves the code edges by up to 1 LSB, and the residue cases allow that. With an offset-free comparator a test code leaves vs exactly on the trip point at both closing decisions, and the last bit is then set by the model's rounding: 688 of the 1,024 test codes read one low in a first version of the bench. Any residue off the LSB grid (±0.05, ±0.37 and 0.95 LSB were run) reads every test code exactly, so the test-mode cases carry ±0.37 LSB. A real comparator's noise decides such a case, and a readback can then be one LSB off.

An output counts as unknown only if it is still x or z 1 ps after it became so. The kit's gate models raise and clear an x within one time step on the gate netlist, where sum[8:0] has no reset (a run of the bench by hand on `build/seq/cisar_seq.v`, 0 failures with that rule). The signoff bench runs the RTL.

The planted fault `seq_clamp_high_removed` takes the clamp at 1023 out of the code. A sum from 1024 to 1105 then reads modulo 1024, and the bench counts 2 failures: 640 mV reads code 0 and 700 mV code 64 (`signoff sim` of `seq_bench` on a patched copy).

## Real-number model

The model (`model/cisar_model.sv`, described in `model/README.md`) takes its parameters at each corner from four decks that `model/model_bench.py` builds from signoff's header and netlist: the DAC with the comparator on vs (`benches/model_steps.sp`) for the gain, the 16 coarse steps, the set ratios across the trip point and each select group's step, `cell_charge.sp` for the cells' charge against their node voltage, `noise.sp` for the noise of a closing decision and the kT/C of a sample, and `offset.sp` without mismatch for the offset left after auto-zero. INL and DNL come from code transitions over a ramp of 32 levels an LSB through the sequencer RTL and the model, against the endpoint line, with the noise off.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| inl_lsb | 0.46 | 0.62 | 0.56 |
| dnl_lsb (stretch) | 0.31 | 0.34 | 0.50 |
| inl_fs_lsb (against the measured full scale) | 0.83 | 1.14 | 0.48 |
| inl_lsb / dnl_lsb with the noise on | 0.60 / 0.34 | 0.66 / 0.50 | 0.64 / 0.50 |
| full scale (mV) | 639.96 | 653.72 | 645.41 |
| agreement: code of the transistors / of the model at 320 mV | 513 / 512 | 500 / 500 | 509 / 507 |

The figures of the rows are from the clean-clone CI run of f5ba202, and single `signoff sim` runs of `model` and `agreement` made before the strobe delay was lengthened read the same. The other figures (inl_fs_lsb, the ramp with the noise on, the full scale) are from those single runs (schematic for the blocks and the transistor conversion, model for the codes). In run f5ba202 the model bench took 400 to 460 s of CPU and the agreement bench about 1,100 s. At the whole-converter reference setting (trapezoidal, chgtol 1e-16, 0.5 ns step) the extraction at tt moved the full scale by 0.02 %, the PDF/PUF ratio by 0.13 % and the cell steps by 0.03 to 0.15 %, and read an INL of 0.43 and a DNL of 0.25 LSB.

The transistors read 1.3 LSB above the ideal code at ff_hot and 320 mV and the model 0.7 LSB below it, so the agreement there is 2 LSB, at its limit. The model has no term for the kick of pout into vs through the preamp's input pair while the preamp integrates between firings, and the DAC deck holds prst high, so it cannot see that kick. That is a likely cause, not one shown by a run.

Failures met:

- The model first read its parameter file through a case statement on a string. Icarus 13 evaluated it with an operand width mismatch and set gain_a from every line, so the conversions ran on wrong parameters without stopping. The names are now compared in an if/else chain, the model echoes every parameter that it takes, and the driver fails unless each comes back at its own value.
- Values echoed with `$&` carry six digits, 10 uV at vs or about 3 % of a cell step. `model_steps.sp` prints its samples with `numdgt=10`.
- With the noise on, a ramp of 16 levels an LSB read a DNL of 0.62 at tt against 0.31 with the noise off. The spread came from the code-density estimate, not from the converter, so the rows take the static transfer and the noisy figures are printed beside them.
- The offset left after auto-zero moves the reset search's shift, and with it the loss that the sequencer subtracts in whole LSB. Without offset_v the tt agreement read 2 LSB, with it (-0.19, -0.24 and -0.23 mV at vs at tt, ss_cold and ff_hot) 1 LSB.

The planted fault `pdf_select_crossed` crosses the select pins of the single-cell and the four-cell PDF groups in cisar_dac. A whole PDF firing still fires all eight cells, so the trim and the full scale do not see it, but the 4 LSB step of each search fires one cell and the first 1 LSB step four. The model's extraction reads 4.00 cells for group 0 and 1.00 for group 3, and inl_lsb reads 3.45, 3.54 and 3.49 LSB at tt, ss_cold and ff_hot (`signoff sim` of `model` on a patched copy). One cell wired to the wrong group of a fine set, the first slip tried, raised the INL at tt to only 1.6 or 1.7 LSB, under the row's 2 LSB.
