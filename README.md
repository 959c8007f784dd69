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

Every figure below is from the schematic (no block is drawn yet) and from one run: *CI b5f25fc*, `signoff run -j 7` through `.ci/run` on a clean clone of that commit, which took 74 minutes on 8 cores. The commits after it change only `signoff/pending` and the documents. The whole-converter decks use trapezoidal integration at ngspice's default tolerances, which moves the codes by up to about 15 LSB (see CPU time below).

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| conversion (err_lsb at 10 / 320 / 630 mV) | 3 LSB | 5.7 / 14.0 / 30.4 | 0.2 / 6.8 / 78.3 | 13.2 / no code / 766 | open |
| main_typical (err_lsb, 320 mV) | 3 LSB | 14.0 (code 519, ideal 533.0) | | | open |
| conversion_rate (t_conv_us) | 10 us | 9.75 | 9.75 | 9.75 / done never rose / 9.75 | open at ff_hot 320 mV |
| supply_current (i_avg_ua at 10 / 320 / 630 mV) | 20 uA | 15.5 / 15.9 / 16.4 | 13.4 / 13.7 / 14.2 | 20.7 / no value / 20.5 | met (the row is at tt) |
| test_readback (code read for 45 / 530 / 1000) | 2 LSB | 16 / 368 / 732 | 19 / 401 / 764 | 8 / 336 / 688 | open: second-review case S3 |
| noise (vn_in_uv, estimate) | 400 uV | 257 | 212 | 339 | met |
| offset (sigma of vos_mv, 30 samples) | 0.5 mV | 0.365 | | | met |
| preamp_stability (pm_deg) | 60 deg min | 89.1 | 69.7 | 103.5 | met |
| fs_drift (drift_pct, schematic) | 1.5 % | 16.6 | 11.8 | 21.9 | open: the charge per firing rises with temperature, and the row wants the drawn DAC |
| sequencer_current (i_seq_ua) | 5 uA | 3.94 | | | met |
| tgate_on_resistance (kOhm) | 40 | 10.1 | 25.7 | 5.0 | met |
| tgate_injection (LSB) | 0.5 | 0.002 | 0.007 | 0.023 | met |
| cell_charge_pu_flat / pd_flat (%) | 0.4 | 0.86 / 1.99 | 0.82 / 2.12 | 0.84 / 3.34 | open |
| cell_first_pu (%) | 0.2 | 0.17 | 0.37 | 0.05 | open at ss_cold |
| droop_vs at ff_hot (LSB in 8 us) | 3 | | | 43.9 | open |
| trim codes puc/puf/pdf | 32 to 95 at tt | 62/63/65 | 69/73/88 | 42/53/0 | met at tt, PDF at its end at ff |

The sequencer_current figure alone comes from a later run of that one bench, `signoff sim signoff/cisar.toml seq_smoke --corner tt` on the schematic with the delay cells gone from the sequencer and its outputs loaded as in the converter, at ngspice's default tolerances. At that setting the sequencer as transistors ends that conversion with code 240 where its RTL gives 316, and with chgtol = 1e-16 it gives 316 and 3.80 uA (`doc/design_notes.md`, sequencer counter).

In the conversion runs the gain from pix to vs is 0.545 at tt, 0.540 at ss_cold and 0.544 at ff_hot, and the replica's full scale is 615 mV at tt, 630 mV at ss_cold and 776 mV at ff_hot; the trim search at 27 C sets 640 mV at tt. The tt codes (11, 519 and 1019) lie on a line of about 630 mV full scale, so the replica and the converter disagree by a few percent under this integration method. At ff_hot the runs with the sequencer as transistors go wrong (no done at 320 mV, code 66 at 630 mV), while the test-mode runs of the same analog part with the sequencer in d_cosim finish in 79 cycles there. vpc and vcm are 0.328 V and 0.888 V at tt. The inl and model_agreement rows wait for the real-number model, and the logic rows for the sequencer's model bench, reset test and flow. Everything open stands in `signoff/pending` with its reason.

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
| cisar_dac | level | vdd vss vs pix inj_* sel_*[3:0] pre_puc pre_puc_b pre_fine pre_fine_b cal_*[6:0] vbn vbp vpc vcm |
| cisar_comparator | level | vdd vss vs vr vcm az az_b prst latch_clk cmp ntail |
| cisar_core | level | vdd vss col iref clk, the sequencer's strobes and levels, cal_*[6:0], clk_dly cmp |
| cisar_seq | RTL | clk clk_dly rst_n start test_en test_code[9:0] cmp, and the strobes, code[9:0], done, tx |
| cisar_adc | top | the pins above (cisar_core and cisar_seq) |

These ports differ from the plan in six places. The preamp brings out its mirror's diode node (ref), which is the driven level that pout is reset to during injection and the reference of the latch, so the reset level does not drift with the residue history. The cells take a park level (pk) that holds the cascode's source between firings, from the new leaf cisar_park. The capacitor array has a vss port for its dummy units. The precharge is split into pre_puc and pre_fine, because test mode precharges PUC alone. The top is split into cisar_core, the analog part with the strobe delay, and cisar_seq, so that the whole-converter benches can run the same analog part with the sequencer's gate netlist in d_cosim. The plan's cisar_steer is built in two polarities, because the PU cell switches with PMOS and the PD cell with NMOS. cisar_steer_up drives gt and gd active low and adds rst_b for the PU cell's PMOS reset, and cisar_steer_dn drives gt and gd active high. Either one is sized for one cell, and the DAC instantiates it with m equal to its group's size (1, 1, 2 or 4), so that every cell's gates see the edges of a one-cell group.

## Conversion sequence

One conversion takes 78 cycles of the 8 MHz clock from the edge that takes the start pulse to done (79 in test mode). In a firing cycle the latch decides at the rising edge, the selected cells inject while the delayed clock is high (from about 3 ns to 65 ns into the cycle at tt, 4 ns at ss_cold) with pout held at its reset level, and the OTA integrates the residue from balance for the rest of the cycle. The direction of a search step follows the decision of the same edge, so the steering is combinational from the latch output (a timing exception). The closing decision of each search integrates for 4 cycles.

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

In test mode the AZ phase is 22 cycles long. Inside it AZ and the TG open, PUC fires k_load times with vs and pix floating as in a search, and both close again. After the reset search, PUC is precharged again, the fine part is fired (PDF by test_code[5:0], or for a fine part above 32 one more coarse step and PUF by 64 minus the fine part), and the normal pre-shift and searches follow.

## Benches

| bench | deck | what it measures |
|---|---|---|
| conversion | `benches/adc_bench.py` | the DAC full scale from a DAC-only run (`benches/fullscale.sp`), then one pixel level through the whole sequence (`benches/adc.sp`): err_lsb, t_conv_us |
| testmode | `benches/adc_bench.py` | test-mode readback of one code through the same deck |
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

The sequencer has a self-checking Icarus testbench (`make seq-check`) that runs the RTL and the gate netlist against an exact residue tracker.

## CPU time

Each whole-converter run takes about 17 minutes of CPU, against a target of 6. Runs of `signoff sim` at 10, 320 and 630 mV at tt and at 320 mV at ss_cold and ff_hot, seven at once on 8 cores, took 51,334 to 53,865 accepted time points and 984 to 1,030 s for the conversion deck (`adc.sp`), and the DAC-only full-scale run added about 2 minutes, 19 minutes in all for one conversion bench. A test-mode run at tt took 55,899 points and 1,058 s. The figures come from the schematic and the solver setting above; a run alone on one thread was not timed.

The time points sit in the few ns after each clock edge, where every kit cell that switches costs about 30 points at the tight charge tolerance. The steering gates per select group, the sequencer's gate netlist in d_cosim behind kit inverters, an RC strobe delay in place of eight delay gates and a bench clock that starts four cycles before the start pulse cut the first 2.5 us of a tt run from 10,142 to 4,020 points (`doc/design_notes.md`, time points of the whole converter). The supply bench adds the sequencer's own transistor run to its conversion run, about 12 minutes more.

The whole-converter benches come first in `signoff/cisar.toml`, the supply bench ahead of the others because it is the longest, and each has a 90-minute limit (`minutes` in `signoff/top.toml`). Each run holds about 0.6 GB, so `make test` runs one job per core. On a machine with 2 cores the sign-off would take about four times as long as on 8, past CI's 120 minutes (an estimate from the job counts, not a run).
