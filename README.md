# cisar

cisar is a 10-bit column ADC for a battery-powered, motion-triggered image sensor on SKY130. One instance converts one pixel column at 100 kS/s from about 20 uA, with 0.625 mV per LSB over a 0.64 V pixel swing below a 1.1 V reset level, from 1.62 to 1.98 V and -40 to 125 C.

It is a charge-injection SAR after the capacitor array-assisted charge-injection SAR of Choo et al. (ISSCC, paper 5.2). Cascoded charge-injection cells make the reference steps, and an 8x/1x/1x MIM array sums them onto one floating node. A 5T OTA preamp ahead of a StrongARM latch compares, auto-zeroed by input offset storage. A clock-gated SystemVerilog sequencer runs a dual CDS conversion: a fine search on the reset level, then a 4-bit coarse linear search and a 7-bit fine binary search with one redundant bit on the signal.

```
          bench pixel            sampling               summing node vs                 comparator
 src ──R_pix──┬── col ──[TG]── pix ──┤C_S├──────┬──────────────────────────┬── inn ┌────────┐ pout ┌──────────┐ cmp
             C_col                  │          │         │         │       │       │ 5T OTA ├──────┤ StrongARM├─────► seq
                                   C_H        ┤8Cu├     ┤Cu├      ┤Cu├     └─[AZ]──┤        │      └────┬─────┘
                                    │          │         │         │               │        ├─ pref ────┘
                                   vss        puc       puf       pdf    vr ─ inp ─┤        │
                                               │         │         │      │        └────────┘
                                         8 PU cells  8 PU cells  8 PD cells  C_R ─[AZ to vcm]
                                         + C_cal, T-switch precharge per set, steering gates per select group
 iref ──► bias ──► OTA tail, vbn/vbp of the cells, vcm, vpc
 clk, rst_n, start, test_en, test_code ──► sequencer ──► switch and cell strobes; code, done, tx
```

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). `make test` runs `signoff run` on `signoff/cisar.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists what is not met or not built yet, with the reason.

## Results

Every figure below is from the schematic (no block is drawn yet) and from one run: *CI cc26280*, `signoff run -j 8` through `.ci/run` on a clean clone of that commit, which took 86 minutes on 8 cores. It ended SIGNOFF FAIL only because cell_first_pd, then on the pending list, was met at every corner. The commits after it change `signoff/pending` and the documents, and make the supply bench's replay start from the comparator's level at the start edge rather than at time 0, with the mode branches of `benches/adc_bench.py` in one chain. That replay change was not run through CI; in CI cc26280 every replay read its conversion's own code. Every bench in which a cell fires uses the solver setting of the benches section.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| main_typical (err_lsb, 320 mV) | 3 LSB | 5.45 (code 517, ideal 511.6) | | | open |
| conversion (err_lsb at 10 / 320 / 630 mV) | 3 LSB | 1.0 / 5.45 / 5.9 | 0.8 / 0.4 / 2.0 | 10.9 / 20.1 / 31.2 | open |
| conversion_rate (t_conv_us) | 10 us | 9.75 | 9.75 | 9.75 | met |
| supply_current (i_avg_ua at 10 / 320 / 630 mV) | 20 uA | 14.8 / 15.2 / 15.8 | | | met (the row is at tt) |
| test_readback (code read for 45 / 530 / 1000) | 2 LSB | 44 / 530 / not run | not run | not run | open: the two-pass readback is run at tt only |
| noise (vn_in_uv, estimate) | 400 uV | 257 | 212 | 339 | met |
| offset (sigma of vos_mv, 30 samples) | 0.5 mV | 0.373 | | | met |
| preamp_stability (pm_deg) | 60 deg min | 89.1 | 69.7 | 103.5 | met |
| fs_drift (drift_pct, schematic) | 1.5 % | 15.9 | 12.7 | 24.8 | open: the charge per firing rises with temperature, and the row wants the drawn DAC |
| sequencer_current (i_seq_ua) | 5 uA | 3.70 | | | met |
| solver_puf / solver_pdf (% from the reference) | 0.1 % | 0.043 / 0.009 | | | met |
| tgate_on_resistance (kOhm) | 40 | 10.1 | 25.7 | 5.0 | met |
| tgate_injection (LSB) | 0.5 | 0.002 | 0.008 | 0.021 | met |
| cell_charge_pu_flat / pd_flat (%) | 0.4 | 0.82 / 2.17 | 0.76 / 2.03 | 0.82 / 2.48 | open |
| cell_first_pu / first_pd (%) | 0.2 | 0.25 / 0.04 | 0.29 / 0.11 | 0.15 / 0.03 | open for PU at tt and ss_cold |
| droop_vs at ff_hot (LSB in 8 us) | 3 | | | 49.8 | open |
| trim codes puc/puf/pdf | 32 to 95 at tt | 54/52/36 | 64/68/87 | 28/20/0 | met at tt, PDF at its end at ff |
| trim pdf_ratio | 0.985 to 1.015 | 0.999 | 1.000 | 0.903 | open at ff |

The test_readback figures are not from CI cc26280 but from `signoff sim` of the bench `testmode` at tt on commit a0c8723 (schematic), the first runs of the two-pass readback, which took 1,981 and 1,985 s with two runs at once on a loaded machine. In CI cc26280 the earlier single-pass readback read 22, 368 and 722 at tt. The conversion bench's DAC-only run gives a full scale of 640.6 mV at tt, 631.8 mV at ss_cold and 791.4 mV at ff_hot, and a gain from pix to vs of 0.550, 0.543 and 0.565. The tt codes lie about 1 % steeper than that full scale, which is why main_typical is missed; the cause is not found yet (`doc/design_notes.md`, gain error of the converged conversion). The code does not follow the solver: `make reference`, the same tt conversion at 320 mV with chgtol 1e-16 and a 0.5 ns step limit, also reads 517 (full scale 639.9 mV). That run was made by hand before CI cc26280, with the target's command on the header and netlist of a `signoff sim` run of the same deck. In the supply bench the analog part draws 11.0 to 11.5 uA and the sequencer as transistors 3.8 to 4.3 uA, and each replay reads the conversion's own code in cycle 78. At ff_hot the PDF trim code sits at 0 and the full scale is 24 % above 640 mV, and the floating nodes droop. vpc and vcm are 0.328 V and 0.888 V at tt. The inl and model_agreement rows wait for the real-number model, and the logic rows for the sequencer's model bench, reset test and flow. Everything open stands in `signoff/pending` with its reason.

## Setting up

On a machine with the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Yosys and Icarus Verilog:

```
make          # netlist the cells, synthesise the sequencer, convert one mid-scale pixel at tt
make test     # measurement tests, sequencer testbench, then signoff run
```

`make reference` runs the tt conversion at 320 mV at the sign-off setting and again at the tighter reference setting, and prints both codes. It is not part of `make test`.

## Views

| view | where | what |
|---|---|---|
| leaf cells | `xschem/*.sch` | schematics with their symbols, netlisted to `build/xschem/` |
| levels above | `spice/cisar_dac.spice`, `spice/cisar_comparator.spice`, `spice/cisar_core.spice`, `spice/cisar_adc.spice` | hand-written subcircuits |
| sequencer | `rtl/cisar_seq.sv` | synthesised to `sky130_fd_sc_hd` by `rtl/synth.ys`, written as SPICE by `rtl/to_spice.py` |
| sequencer in d_cosim | `rtl/tb/cisar_seq_cosim.sv` | the gate netlist with every pin inverted, compiled for Icarus to `build/cosim/` |
| trim table | `trim/codes.spice` | generated by `trim/gen_codes.py` from the trim search |
| benches | `benches/` | ngspice decks and command benches, one per row |
| sign-off | `signoff/` | `cisar.toml`, the locked limits, the block fragments and `pending` |

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| col | analog in | column line, reset level 1.1 V, signal 0 to 0.64 V below it |
| iref | analog | the bench reference, 1 uA drawn out of the pin |
| clk | in | 8 MHz clock |
| rst_n | in | asynchronous reset, active low |
| start | in | one-cycle pulse that starts a conversion, ignored while one runs |
| test_en, test_code[9:0] | in | production test mode and its code, sampled at start |
| cal_puc[6:0], cal_puf[6:0], cal_pdf[6:0] | in | trim bits, static |
| tx | out | high while the pixel should transfer its charge |
| code[9:0], done | out | result, clamped to 0 to 1023, valid while done is high |

Bus bits are named `NAME_INDEX` in the SPICE netlists (`code_0` to `code_9`).

### Block ports

| block | kind | ports |
|---|---|---|
| cisar_bias | leaf | vdd vss iref ntail vbn vbp vcm vpc |
| cisar_tgate | leaf | vdd vss in out en en_b |
| cisar_tswitch | leaf | vdd vss a b en en_b mid (b is the floating side) |
| cisar_preamp | leaf | vdd vss inp inn out ntail ref |
| cisar_latch | leaf | vdd vss inp inn clk q |
| cisar_steer_up | leaf | vdd vss inj sel rst rst_b gt gd |
| cisar_steer_dn | leaf | vdd vss inj sel rst gt gd |
| cisar_cell_up | leaf | vdd vss out dmy rst rst_b gt gd vb pk |
| cisar_cell_dn | leaf | vdd vss out dmy rst gt gd vb pk |
| cisar_park | leaf | vdd vss vpc vpk |
| cisar_calcap | leaf | top vss cal_0 ... cal_6 |
| cisar_capdac | leaf | vs pix puc puf pdf vss |
| cisar_dac | level | vdd vss vs pix inj_* sel_*[3:0] pre_puc pre_puc_b pre_fine pre_fine_b clr_puc clr_puc_b cal_*[6:0] vbn vbp vpc vcm |
| cisar_comparator | level | vdd vss vs vr vcm az az_b prst latch_clk cmp ntail |
| cisar_core | level | vdd vss col iref clk, the sequencer's strobes and levels, cal_*[6:0], clk_dly cmp |
| cisar_seq | RTL | clk clk_dly rst_n start test_en test_code[9:0] cmp, and the strobes, code[9:0], done, tx |
| cisar_adc | top | the pins above (cisar_core and cisar_seq) |

These ports differ from the plan in seven places. The preamp brings out its mirror's diode node (ref), which is the driven level that pout is reset to during injection and the reference of the latch, so the reset level does not drift with the residue history. The cells take a park level (pk) that holds the cascode's source between firings, from the new leaf cisar_park. The capacitor array has a vss port for its dummy units. The precharge is split into pre_puc and pre_fine, and PUC has a clear switch to vss (clr_puc and clr_puc_b, a cisar_tswitch), because a test-mode readback clears PUC while PUF and PDF stay precharged. The top is split into cisar_core, the analog part with the strobe delay, and cisar_seq, so that the whole-converter benches can run the same analog part with the sequencer's gate netlist in d_cosim. The plan's cisar_steer is built in two polarities, because the PU cell switches with PMOS and the PD cell with NMOS. cisar_steer_up drives gt and gd active low and adds rst_b for the PU cell's PMOS reset, and cisar_steer_dn drives gt and gd active high. Either one is sized for one cell, and the DAC instantiates it with m equal to its group's size (1, 1, 2 or 4), so that every cell's gates see the edges of a one-cell group.

## Conversion sequence

One conversion takes 78 cycles of the 8 MHz clock from the edge that takes the start pulse to done (170 for a test-mode readback). In a firing cycle the latch decides at the rising edge, the selected cells inject while the delayed clock is high (from about 3 ns to 65 ns into the cycle at tt, 4 ns at ss_cold) with pout held at its reset level, and the OTA integrates the residue from balance for the rest of the cycle. The direction of a search step follows the decision of the same edge, so the steering is combinational from the latch output (a timing exception). The closing decision of each search integrates for 4 cycles.

| cycles | phase | action |
|---|---|---|
| 0 to 12 | reset sample and AZ | TG on, AZ on (pout to vs, vr to the reference node), DAC nodes precharged (PUC and PUF to vpc, PDF to vdd) |
| 13 | precharge off | |
| 14 to 15 | release | AZ off, then TG off |
| 16 to 20 | reset search | a decision, then steps of 8, 4, 2, 1 and 1 LSB on PUF or PDF, each after a decision |
| 21 to 25 | closing decision | 4 cycles of integration, decision at cycle 25 |
| 26 to 37 | signal sample | TG on for 12 cycles, tx high in cycles 26 to 29 |
| 38 to 41 | pre-shift | four full PUF firings (+32 LSB) with pix floating |
| 42 to 57 | coarse search | a decision each cycle, a PUC firing (64 LSB) while vs is below the trip point, at most 16 |
| 58 to 61 | centring | four full PDF firings (-32 LSB) |
| 62 to 72 | fine search | steps of 32, 16, 8, 4, 2, 1 and 1 LSB, each after a decision |
| 73 to 77 | closing decision | 4 cycles of integration, decision at cycle 77 |
| 78 | output | done high for one cycle, code valid |

The code is 32 + 64 k + F, less the share of the reset search's shift F_R that is lost when the TG closes again for the signal sample (RESET_LOSS, 5/32 of F_R), plus half a step for each closing decision. The sum spans -81 to 1105. It is held in 11 bits modulo 2048 and clamped to 0 to 1023.

In test mode (test_en high at the start pulse) the converter reads test_code back through its own searches, in two passes of 85 cycles, and done rises in cycle 170 (21.25 us). Each pass first drops vs by a fixed amount of about 1000 LSB and then runs the searches of a normal conversion, from the pre-shift to the closing decision (cycles 45 to 84 of the pass, cycles 38 to 77 of a conversion). The second pass fires the code upward before its searches with the sets that the search uses. Its coarse part is forced onto the first coarse cycles as PUC firings, and its fine part is fired on PUF in cycles 41 to 44. A fine part above 32 is taken as one more coarse step, and 64 less the fine part is then fired on PUF in the first pass instead. The code is the first pass's search result less the second one's. Both passes start from the same drop, and the n-th PUC firing of either pass happens at the same PUC level, so no capacitor ratio enters the result, only the steps of the search itself.

| cycles of a pass | action |
|---|---|
| 0 to 12 | AZ and TG on, PUF and PDF precharged (PUC precharged to vpc in cycle 0 of the first pass, from idle) |
| 1 to 13 | PUC cleared to vss while AZ settles |
| 15 to 36 | hold load: 22 PUC firings while AZ holds vs |
| 37 | AZ off |
| 38 to 39 | TG off, PUC cleared to vss with vs floating, which drops vs |
| 41 to 44 | fine part of the code on PUF, in the second pass (fine part up to 32) or the first (64 less a fine part above 32) |
| 45 to 84 | pre-shift, coarse search (in the second pass the first coarse cycles fire unconditionally), centring, fine search, closing decision |

The drop is the charge of the hold load, which PUC keeps while AZ holds vs and which the clear then takes off vs. A held firing leaves about 0.73 of a search step on PUC, so the 22 firings drop vs by 1022 LSB at tt and 1050 LSB at ss_cold (`doc/design_notes.md`, test-mode readback in two passes). The readback is exact while the drop lies between 961 LSB, where the second pass of code 1023 still reads within the fine search's range, and 1087 LSB, the top of the first pass's range. PUC is cleared to vss rather than precharged to vpc, because the search must end below the PU cells' headroom of 0.92 V at 1.62 V. From vss the hold load peaks at 0.76 V and a search of 16 firings ends near the same level.

The first clear is held for 13 cycles because PUC keeps whatever charge vs gives it when the clear opens. The clear pulls vs down through PUC's capacitor, by more in the second pass (PUC starts from the end of a search) than in the first (PUC starts from vpc), and the AZ loop takes about 2 cycles per e-fold to recover. Released after 3 cycles, the two passes left PUC 18 mV apart after the hold load and read 24 to 25 LSB low at tt. The 13 cycles make a readback take 170 cycles, about 9 % more than two conversion times.

## Benches

| bench | deck | what it measures |
|---|---|---|
| conversion | `benches/adc_bench.py` | the DAC full scale from a DAC-only run (`benches/fullscale.sp`), then one pixel level through the whole sequence (`benches/adc.sp`): err_lsb, t_conv_us |
| testmode | `benches/adc_bench.py` | test-mode readback of one code through the same deck, with a window of 22 us |
| supply | `benches/adc_bench.py` | i_avg_ua: the analog part's current over one conversion plus the sequencer's own as transistors (`benches/seq_smoke.sp`) replaying that conversion's decisions |
| solver | `benches/adc_bench.py` | charge per firing of PUF and PDF at the sign-off solver setting against a tight reference (`benches/solver.sp`) |
| offset | `benches/offset.sp` | preamp offset after AZ, one mismatch sample per run |
| noise | `benches/noise.sp` | .noise on the comparator in its decision state plus the kT/C of both samples and an estimate of the cells' charge noise |
| stability | `benches/stability.sp` | phase margin of the AZ loop, broken at vs |
| cmp_step | `benches/cmp_step.sp` | decisions on a 0.5 LSB residue right after a 32 LSB step |
| tgate | `benches/tgate.sp` | on-resistance of the sampling switch over 0.46 to 1.1 V, settling error and injection |
| cell_charge | `benches/cell_charge.sp` | charge per firing of a PU and a PD cell over its node's range |
| cell_timing | `benches/cell_timing.sp` | first firing after an idle period and late charge of a set of 8 cells |
| droop | `benches/droop.sp` | droop of each floating node over 8 us at ff_hot |
| trim | `benches/trim_search.py` | trim search at 27 C for the corner's process |
| fsdrift | `benches/fsdrift.sp` | DAC full scale at 27, -40 and 125 C with the 27 C trim |
| seq_smoke | `benches/seq_smoke.sp` | the sequencer netlist alone through one conversion, loaded as in the converter, its supply current and the cycle of done |

seq_smoke runs the sequencer as transistors with every strobe and level loaded by the gates that it drives in `cisar_core` (`benches/seq_loads.inc`) and tx, code and done each by a kit inverter. It prints i_seq_ua, the current of the sequencer's own supply averaged over the 10 us from the clock edge that takes the start pulse, done_cycle, the cycle in which done rose (78 for a normal conversion), and code, read 20 ns after done. Its cmp input comes from `benches/seq_cmp.inc`, which holds one PWL source (vcmp, from node cmp_src to ground) whose times count from that start edge (`td={t_start}`). The default file gives six coarse steps and every fine step downwards. The supply bench replays the decisions of its own conversion run this way and fails unless the sequencer's code matches the run's.

The whole-converter benches are command benches. They build their decks from the corner's header and netlist that signoff provides, run the sequencer's gate netlist in d_cosim behind kit inverters on a supply of their own (`benches/adc_cosim.inc`), and start the bench clock four cycles before the start pulse. The full scale comes from a DAC-only run at the same corner with the comparator as the load, never from a fit of the codes. The measurement scripts (`benches/adc_bench.py`, `benches/code_error.py`) and the trim search have their own tests in `tests/`, run by `make test`.

Every bench in which a cell fires uses one solver setting: trapezoidal integration with reltol 1e-4 and chgtol 1e-15 (signoff's `[spice] options` in `signoff/cisar.toml`) and a step limit of 2 ns in the deck. The bench solver holds it within 0.1 % of gear integration with chgtol 1e-17 and a 0.1 ns step, and `make reference` converts 320 mV at tt once at the setting and once at a tighter one (chgtol 1e-16, 0.5 ns) from the same header and netlist.

The sequencer has a self-checking Icarus testbench (`make seq-check`) that runs the RTL and the gate netlist against an exact residue tracker. In test mode the tracker leaves 0.69 to 0.76 of a search step on PUC for each held firing, which spans the drops that the DAC-only runs show, and every readback must return its code exactly.

## CPU time

Each whole-converter run takes 10 to 20 minutes of CPU, against a target of 6. In CI cc26280, with eight runs at once on 8 cores, the conversion deck (`adc.sp`) took 50,740 to 53,865 accepted time points and 742 to 1,097 s, and the test-mode deck 52,970 to 58,237 points and 648 to 1,205 s. The supply bench's three conversion decks ran while fewer jobs shared the machine and took 568 to 581 s. The DAC-only full-scale run adds about 2 minutes to each conversion, and the supply bench's transistor run of the sequencer about 30 minutes. The whole `.ci/run` took 86 minutes and 510 minutes of CPU. A run alone on one thread was not timed.

The time points sit in the few ns after each clock edge, where every kit cell that switches costs about 30 points at the tight charge tolerance. The steering gates per select group, the sequencer's gate netlist in d_cosim behind kit inverters, an RC strobe delay in place of eight delay gates and a bench clock that starts four cycles before the start pulse cut the first 2.5 us of a tt run from 10,142 to 4,020 points (`doc/design_notes.md`, time points of the whole converter).

The whole-converter benches come first in `signoff/cisar.toml` and each has a 90-minute limit (`minutes` in `signoff/top.toml`). Each run holds about 0.6 GB, so `make test` runs one job per core. On a machine with 2 cores the sign-off would take about four times as long as on 8, past CI's 120 minutes (an estimate from the CPU total, not a run).
