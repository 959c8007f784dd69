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
                                         8 PU cells  8 PU cells  8 PD cells  C_R ─[AZ to pref]
                                         + C_cal, T-switch precharge per set, steering gates per select group
 iref ──► bias ──► OTA tail, vbn/vbp of the cells, vcm, vpc
 clk, rst_n, start, test_en, test_code ──► sequencer ──► switch and cell strobes; code, done, tx
```

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). `make test` runs `signoff run` on `signoff/cisar.toml`, and beside it on `signoff/dac_layout.toml` (the drawn DAC cells), whose report is printed as one block when it ends. Each run's last line is its verdict, the main one comes last, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists what is not met or not built yet, with the reason.

## Results

Every figure below is from the schematic. The DAC's cells are drawn (section Layout), and only the one row of `signoff/dac_layout.toml` simulates them extracted. Rows marked *final* come from `signoff sim` of their bench on the final circuit (the PU cascode replica in cisar_bias, the scaled park reference, the shared PD cascode drains, the 3 uA preamp tail, the PMOS-input latch, the three-stage strobe delay and the trim table below), run one bench and corner at a time outside CI. *Run f5ba202* is `.ci/run` with an empty HOME on a clean clone of commit f5ba202 on this machine, read from its bench logs, on the final circuit. It runs the whole-converter decks at trtol 7 (section Benches) and ended SIGNOFF OPEN for both configurations, with every failing item on the pending list.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| main_typical (err_lsb, 320 mV) | 3 LSB | 0.93 (code 513, ideal 512.07, full scale 639.9 mV), final | | | met on the schematic; fails with the drawn DAC (dac_layout in signoff/pending) |
| conversion (err_lsb at 10 / 320 / 630 mV) | 3 LSB | 1.00 / 0.93 / 0.86 | 0.34 / 1.28 / 2.89 | 2.13 / 1.27 / 1.41 | met on the schematic, final; fails with the drawn DAC (dac_layout in signoff/pending) |
| cmp_before_strobe_slow / _fast (least cmp_margin_ns over 10 / 320 / 630 mV) | 2.4 / 0.9 ns min | 3.25 (no row) | 5.92 | 2.29 | met, final; the latest cmp edge is 1.01, 1.30 and 0.84 ns after latch_clk |
| conversion_rate (t_conv_us) | 10 us | 9.75 | 9.75 | 9.75 | met, final |
| supply_current (i_avg_ua at 10 / 320 / 630 mV) | 20 uA | 17.06 / 17.64 / 18.19 (run f5ba202) | | | met on the schematic DAC; fails with the drawn DAC (dac_layout in signoff/pending); kit cells without junction areas, so the figures read low (the row is at tt) |
| sequencer_current (i_seq_ua at 10 / 320 / 630 mV) | 5 uA | 3.80 / 4.05 / 4.28 (run f5ba202) | | | open: kit cells without junction areas, so the figures read low |
| test_readback (err_lsb for 45 / 530 / 1000) | 2 LSB | 15 / 109 / 218 | 17 / 110 / 226 | 11 / 105 / 214 | open: single-pass readback (run f5ba202) |
| inl (inl_lsb, model, endpoint line) | 2 LSB | 0.46 | 0.62 | 0.56 | met (run f5ba202) |
| dnl (dnl_lsb, model, stretch) | 0.5 LSB | 0.31 | 0.34 | 0.50 | met, as inl |
| model_agreement (diff_lsb, codes of transistors / model at 320 mV) | 2 LSB | 1 (513 / 512) | 0 (500 / 500) | 2 (509 / 507) | met (run f5ba202); at its limit at ff_hot |
| logic_bench (seq_bench.failures) | 0 | 0 in 24,707 checks | | | met (run f5ba202); RTL with the ideal model |
| noise (vn_in_uv, estimate) | 400 uV | 248, final | 206, final | 329, final | met |
| offset (sigma of vos_mv, 30 samples) | 0.5 mV | 0.309, final | 0.327, final | 0.373, final | met (0.378 at tt, 1.98 V, 125 C, final) |
| preamp_stability (pm_deg) | 60 deg min | 87.2, final | 84.5, final | 103.9, final | met |
| tgate_on_resistance (kOhm) / tgate_injection (LSB) | 40 / 0.5 | 10.1 / 0.002 | 25.7 / 0.008 | 5.0 / 0.021 | met (run f5ba202) |
| solver_puf / solver_pdf (% from the reference) | 0.1 % | 0.029 / 0.076, final | | | met |
| fs_drift (drift_pct) | 1.5 % | 2.04 | 2.09 | 1.06 | open (run f5ba202; not yet run on the extracted DAC) |
| drift_pdf_ratio / drift_puc_ratio (%) | 0.5 % | 1.38 / 0.10 | 1.85 / 0.10 | 1.29 / 0.22 | open for PDF/PUF (run f5ba202) |
| droop_vs (LSB) / puc / puf / pdf (mV), 8 us | 3 / 0.38 / 0.27 / 0.26 | | | 1.66 / 1.12 / 0.47 / 0.20, gmin 1e-15 (run f5ba202) | open for PUC and PUF |
| trim codes puc/puf/pdf (table) | 32 to 95 at tt | 70/71/81 | 69/73/121 | 64/63/19 | met on the schematic; fails with the drawn DAC (dac_layout in signoff/pending) |
| trim_lsb (uV) / pdf_ratio / puc_ratio | 615 to 635 / 0.985 to 1.015 / 63.5 to 64.5 | 624.9 / 1.000 / 63.87 | 625.3 / 0.999 / 63.96 | 623.6 / 1.002 / 63.94 | met on the schematic (run f5ba202); fails with the drawn DAC (dac_layout in signoff/pending) |
| cell_charge_pu_flat / pd_flat (%) | 0.4 | 0.71 / 1.83 | 0.67 / 1.85 | 0.74 / 2.27 | open, final |
| cell_first_pu / first_pd (%) | 0.2 | 0.364 / 0.042 | 0.255 / 0.068 | 0.519 / 0.093 | open for PU, final |
| cell_temp_pu / cell_temp_pd (%) | 0.75 | 2.12 / 0.47 | 2.15 / 0.93 | 1.04 / 0.83 | open, final |
| bias_vcm / bias_vpc (V) | 0.75 to 0.95 / 0.25 to 0.36 | 0.888 / 0.302 | 0.813 / 0.322 | 0.838 / 0.284 | met, final |
| bias_vpc_slow_hot (V, ss at 125 C) | 0.25 to 0.36 | | 0.353 | | met, final |

The trim table was searched with `signoff sim` of `trim` at tt, ss_cold and ff_hot on the circuit before the 3 uA preamp tail and written by `trim/gen_codes.py`. The same search on the final circuit, in run f5ba202, kept every code at each corner. The search starts at the table's codes for the corner and measures its sensitivities only where a step brings no gain, so on the final circuit it confirms the table in one or two runs (design notes, trim search from the stored table). The full scale from the conversion bench's DAC-only run is 639.9 mV at tt, 653.7 mV at ss_cold and 645.4 mV at ff_hot (run f5ba202). It lies away from 640 mV at the cold and hot corners because the trim is set at 27 C and the PU charge still bows with temperature (fs_drift). The conversion errors at ss_cold and ff_hot follow the PDF/PUF ratio's change with temperature (drift_pdf_ratio), which moves the fine steps of a cold or hot conversion, and the largest of them (2.89 LSB at ss_cold and 630 mV, final) lies close to the row's 3 LSB. The conversion errors also move by up to two LSB with the comparator's trip point, through the path of the reset search, which the conversion bench runs without mismatch (design notes, comparator decision against the strobe delay). A tt conversion started 0.5 us after reset read 516 against 517 for the 2 us start (T9, design notes, runs by hand on earlier cells). Crossed corners of the comparator, the sampling switch, the T-switch, the bias and the cells were run once outside CI (design notes, crossed corners). cisar_bias and cisar_park draw 7.18 uA at tt with the 1 uA reference (`cell_timing`, i_bias_park_ua, final). The other logic rows are in the section on the sequencer's reset test and flow. Everything open stands in `signoff/pending` with its reason.

## Setting up

On a machine with the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, Yosys and Icarus Verilog:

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
| real-number model | `model/cisar_model.sv` | the analog core as the sequencer sees it, with its parameters from block simulations (`model/model_bench.py`, `model/README.md`) |
| sequencer bench | `rtl/tb/cisar_seq_model_tb.sv` | cisar_seq driving the model, run by `benches/seq_bench.py` |
| trim table | `trim/codes.spice` | generated by `trim/gen_codes.py` from the trim search |
| benches | `benches/` | ngspice decks and command benches, one per row |
| sign-off | `signoff/` | `cisar.toml`, the locked limits, the block fragments and `pending` |
| DAC layout | `layout/cisar_dac.tcl` | Magic script that draws the cells of cisar_dac to `build/layout/` (`make layout`) |
| LVS netlists | `layout/lvs_netlist.py` | the xschem netlists without estimated wire loads, in `build/lvs/` |
| layout picture | `doc/cisar_dac_layout.png` | written by `layout/render.py` (`make layout-image`) |

## Layout

The cells of cisar_dac are drawn by one Magic Tcl script, run with the kit's magicrc. `make layout` writes each cell's .mag and GDS to `build/layout/` and stops if Magic's DRC finds an error. `signoff run signoff/dac_layout.toml` then checks every drawn cell against its schematic (DRC, LVS and capacitance extraction), runs `cell_timing` at tt on the extracted cells and park, and plants one layout fault. The top level of cisar_dac is drawn too (`layout/cisar_dac_top.tcl`) and passes DRC and LVS, but `signoff/cisar.toml` still simulates every cell from its schematic with its estimated wire loads, and fs_drift on the extracted DAC is not run yet. On the extracted cells the DAC nodes carry much more wiring than the estimates, so C_inj and the trim must be sized again once the top level is drawn (`doc/design_notes.md`, trim range against the extracted cells). With the drawn DAC and the present C_inj and trim table, the full scale falls far short of 0.64 V at every corner, so conversions in the upper part of the swing clip at code 1023 and codes are missing.

![cisar_dac as drawn, cell rows above the park](doc/cisar_dac_layout.png)

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| col | analog in | column line, reset level 1.1 V, signal 0 to 0.64 V below it; driven through 20 kOhm with a 2 pF column line, as in the benches; a slower source adds settling error |
| iref | analog | the bench reference, 1 uA drawn out of the pin |
| clk | in | 8 MHz clock |
| rst_n | in | asynchronous reset, active low; start must be low in the clock cycle around its release |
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
| cisar_latch | leaf | vdd vss inp inn clk_b q |
| cisar_steer_up | leaf | vdd vss inj sel rst rst_b gt gd |
| cisar_steer_dn | leaf | vdd vss inj sel rst gt gd |
| cisar_cell_up | leaf | vdd vss out dmy rst rst_b gt gd vb pk |
| cisar_cell_dn | leaf | vdd vss out dmy rst gt gd vb pk |
| cisar_park | leaf | vdd vss vbp vpku vpkd |
| cisar_calcap | leaf | top vss vdd pset pre cal_0 ... cal_6 |
| cisar_calcap_dn | leaf | top vdd vss cal_0 ... cal_6 |
| cisar_capdac | leaf | vs pix puc puf pdf vss |
| cisar_dac | level | vdd vss vs pix inj_* sel_*[3:0] pre_puc pre_puc_b pre_fine pre_fine_b cal_*[6:0] vbn vbp vpc vcm |
| cisar_comparator | level | vdd vss vs vr vcm az az_b prst latch_clk cmp ntail |
| cisar_core | level | vdd vss col iref clk, the sequencer's strobes and levels, cal_*[6:0], clk_dly cmp |
| cisar_seq | RTL | clk clk_dly rst_n start test_en test_code[9:0] cmp, and the strobes, code[9:0], done, tx |
| cisar_adc | top | the pins above (cisar_core and cisar_seq) |

These ports differ from the plan in eight places. The preamp brings out its mirror's diode node (ref), which is the driven level that pout is reset to during injection and the reference of the latch, so the reset level does not drift with the residue history. The cells take a park level (pk) that holds the cascode's source between firings. cisar_park makes one for each cell type (vpku and vpkd) and takes only vbp, whose branch it copies for its currents. cisar_calcap has vdd, pset and pre, because a bit at 0 presets its floating bottom plate to pset (vcm in cisar_dac) while its node is precharged, so the plate cannot fall below vss and turn its switch on. The capacitor array has a vss port for its dummy units. The precharge is split into pre_puc and pre_fine, because test mode precharges PUC alone. The top is split into cisar_core, the analog part with the strobe delay, and cisar_seq, so that the whole-converter benches can run the same analog part with the sequencer's gate netlist in d_cosim. The plan's cisar_steer is built in two polarities, because the PU cell switches with PMOS and the PD cell with NMOS. cisar_steer_up drives gt and gd active low and adds rst_b for the PU cell's PMOS reset, and cisar_steer_dn drives gt and gd active high. Either one is sized for one cell, and the DAC instantiates it with m equal to its group's size (1, 1, 2 or 4), so that every cell's gates see the edges of a one-cell group. The PDF node has its own trim capacitor, cisar_calcap_dn, whose bits switch their bottom plates to vdd with PMOS. That node only falls from vdd, so an open plate only goes further below vdd and its switch stays off, where a plate preset to vpc would still reach below vss after deep PDF firings.

## Conversion sequence

One conversion takes 78 cycles of the 8 MHz clock from the edge that takes the start pulse to done (79 in test mode). In a firing cycle the latch decides at the rising edge, the selected cells inject while the delayed clock is high (from about 4.7 ns to 67 ns into the cycle at tt, 7.7 ns at ss_cold) with pout held at its reset level, and the OTA integrates the residue from balance for the rest of the cycle. The direction of a search step follows the decision of the same edge, so the steering is combinational from the latch output (a timing exception). The closing decision of each search integrates for 4 cycles.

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
| supply | `benches/adc_bench.py` | i_avg_ua: the analog part's current over one conversion plus the sequencer's own (i_seq_ua) as transistors (`benches/seq_smoke.sp`) replaying that conversion's decisions |
| solver | `benches/adc_bench.py` | charge per firing of PUF and PDF at the sign-off solver setting against a tight reference (`benches/solver.sp`) |
| offset | `benches/offset.sp` | preamp offset after AZ, one mismatch sample per run |
| noise | `benches/noise.sp` | .noise on the comparator in its decision state plus the kT/C of both samples and an estimate of the cells' charge noise |
| stability | `benches/stability.sp` | phase margin of the AZ loop, broken at vs |
| cmp_step | `benches/cmp_step.sp` | decisions on a 0.5 LSB residue right after a 32 LSB step |
| tgate | `benches/tgate.sp` | on-resistance of the sampling switch over 0.46 to 1.1 V, settling error and injection |
| cell_charge | `benches/cell_charge.sp` | charge per firing of a PU and a PD cell over its node's range |
| cell_temp | `benches/cell_temp.sp` | charge per firing of a PU and a PD cell at -40, 27 and 125 C, as a change from 27 C |
| cell_timing | `benches/cell_timing.sp` | first firing after an idle period and late charge of a set of 8 cells, and the supply current of the bias and the park over the run (i_bias_park_ua, with the 1 uA reference) |
| droop | `benches/droop.sp` | droop of each floating node over 8 us at ff_hot |
| trim | `benches/trim_search.py` | trim search at 27 C for the corner's process, from the stored table's codes |
| fsdrift | `benches/fsdrift.sp` | DAC full scale and the PDF/PUF and PUC/PUF ratios at 27, -40 and 125 C with the 27 C trim |
| model | `model/model_bench.py` | INL and DNL of the real-number model over a ramp of 32 levels an LSB, with its parameters from four block decks at the corner (`model/README.md`) |
| agreement | `model/model_bench.py` | 320 mV through the whole-converter deck, and the same pixel levels through the model: diff_lsb |
| seq_bench | `benches/seq_bench.py` | the sequencer RTL against the ideal model in Icarus, every code and test code, clamped signals and stray start pulses: failures |

`benches/seq_smoke.sp` runs the sequencer as transistors with every strobe and level loaded by the gates that it drives in `cisar_core` (`benches/seq_loads.inc`) and tx, code and done each by a kit inverter. It prints i_seq_ua, the current of the sequencer's own supply averaged over the 10 us from the clock edge that takes the start pulse, done_cycle, the cycle in which done rose (78 for a normal conversion), and code, read 20 ns after done. Its cmp input comes from `benches/seq_cmp.inc`, which holds one PWL source (vcmp, from node cmp_src to ground) whose times count from that start edge (`td={t_start}`). The default file gives six coarse steps and every fine step downwards, for a run by hand. The supply bench replays the decisions of its own conversion run this way and fails unless the sequencer's code matches the run's.

The whole-converter benches are command benches. They build their decks from the corner's header and netlist that signoff provides, run the sequencer's gate netlist in d_cosim behind kit inverters on a supply of their own (`benches/adc_cosim.inc`), and start the bench clock four cycles before the start pulse. The full scale comes from a DAC-only run at the same corner with the comparator as the load, never from a fit of the codes. The measurement scripts (`benches/adc_bench.py`, `benches/code_error.py`) and the trim search have their own tests in `tests/`, run by `make test`.

Every bench in which a cell fires uses one solver setting: trapezoidal integration with reltol 1e-4 and chgtol 1e-15 (signoff's `[spice] options` in `signoff/cisar.toml`) and a step limit of 2 ns in the deck, at ngspice's default trtol of 7. ngspice lowers trtol to 1 in any deck with an XSPICE device, so the whole-converter decks set xtrtol to 7 to keep the same setting (`doc/design_notes.md`, truncation tolerance with the sequencer in d_cosim). The bench solver holds the setting within 0.1 % of gear integration with chgtol 1e-17 and a 0.1 ns step, and `make reference` converts 320 mV at tt once at the setting and once at a tighter one (chgtol 1e-16, 0.5 ns, trtol 1) from the same header and netlist. On the final circuit both read 513 (schematic, `make reference` at commit b29dc9c).

The sequencer has a self-checking Icarus testbench (`make seq-check`) that runs the RTL and the gate netlist against an exact residue tracker, and a bench around the real-number model (`seq_bench`, design notes, sequencer bench around the model).

### Sequencer reset test and flow

`make seq-reset` runs the reset testbench (`rtl/tb/cisar_seq_reset_tb.sv`) on the RTL in Icarus, and `make flow` runs `flow/seq_flow.py`. That script takes the RTL through the stock OpenROAD-flow-scripts flow for sky130hd (`$FLOW_HOME`, with `flow/config.mk` and `flow/cisar_seq.sdc`) into `build/flow/`, and then times the routed layout at the kit's ss_n40C_1v60 and ff_100C_1v95 libraries with a 5 % derate, one OpenROAD session for each. signoff runs them as the benches `seq_reset` and `seq_flow` (`signoff sim signoff/cisar.toml seq_flow --corner tt`). The constraints and the reasons for them are in the design notes (sequencer reset and timing).

| figure | row | value | from |
|---|---|---|---|
| unknown_outputs | logic_reset (max 0) | 0, met | `seq_reset`, RTL |
| route_violations | logic_routing (max 0) | 0, met | `seq_flow`, routed layout |
| setup_slack_slow_ns | logic_setup_slow (min 0) | 0.749, met | `seq_flow`, routed layout |
| hold_slack_slow_ns | logic_hold_slow (min 0) | 0.168, met | `seq_flow`, routed layout |
| setup_slack_fast_ns | logic_setup_fast (min 0) | 0.527, met | `seq_flow`, routed layout |
| hold_slack_fast_ns | logic_hold_fast (min 0) | 0.122, met | `seq_flow`, routed layout |
| free_clock_flops | free_clock_flops (max 12) | 8 (phase and count), met | `seq_flow`, routed layout |

The flow figures are from one `signoff sim` run of `seq_flow` on the circuit with the three-stage strobe delay (7.69 ns at ss_cold and 3.54 ns at ff_hot, taken as 7.6 and 3.5 ns in the constraints), whose constraints give cmp its latest decision in a conversion (1.5 ns after latch_clk at the slow library, 1.0 ns at the fast one). The worst setup paths run from cmp to the injection strobes within one cycle. With the single-stage delay of commit 2e82685 they missed by 2.418 and 0.691 ns (design notes, sequencer reset and timing).

### Planted faults

The sign-off plants each fault below in a copy of the project and expects the named row to fail there.

| fault | patch | row that must fail |
|---|---|---|
| tgate_standard_vt | `tests/faults/tgate_standard_vt.patch`: MN and MP of cisar_tgate drawn with the standard-Vt symbols | tgate_on_resistance (8.4 MOhm at ss_cold against 40 kOhm, `signoff sim` of tgate on the patched schematic) |
| sum_clamp_unreset | `tests/faults/sum_clamp_unreset.patch`: sum[10:9], the clamp bits of the code, without their reset | logic_reset (60 unknown output bits, the fault's run in signoff's faults check from a configuration that holds the limits and `signoff/seq.toml` alone) |
| pdf_select_crossed | `tests/faults/pdf_select_crossed.patch`: the select pins of the single-cell and the four-cell PDF groups crossed in cisar_dac | inl (3.45, 3.54 and 3.49 LSB at tt, ss_cold and ff_hot, `signoff sim` of model on the patched copy) |
| seq_clamp_high_removed | `tests/faults/seq_clamp_high_removed.patch`: the code without its clamp at 1023 | logic_bench (2 failures: 640 mV reads 0 and 700 mV reads 64, `signoff sim` of seq_bench on the patched copy) |
| capdac_unit_swapped (`signoff/dac_layout.toml`) | `tests/faults/capdac_unit_swapped.patch`: the first unit of the array's top row drawn as a PUC unit in place of a C_S unit | LVS of cisar_capdac (C_S 164.7 um2 of MIM against 188.2 um2 in the schematic, `signoff run --only lvs` on the patched copy) |


## CPU time

A whole-converter run takes 14 to 22 minutes of CPU on this machine (8 cores at 2.0 GHz) with eight runs at once, against a target of 6 minutes. In the clean-clone run of 93a30dc here (`.ci/run` with an empty HOME, schematic), the conversion deck (`adc.sp`) took 838 to 1,327 s of analysis and 28,179 to 29,738 accepted time points, the test-mode deck 835 to 958 s, and each conversion run with its DAC-only run about 26 minutes of wall time while eight ran at once. The supply bench's conversion took 986 to 1,014 s and its transistor replay of the sequencer about 26 minutes in each of its three runs, which makes the supply runs the longest of the sign-off at about 42 minutes each. The tt conversion deck of that run at 320 mV, run again by hand alone on one thread of the otherwise idle machine, took 1,039 s of analysis for 28,866 accepted and 9,260 rejected time points and 142,538 iterations, 36 ms per accepted point, so one run takes about 17 minutes against the target of 6.

Before commit b29dc9c these decks ran at trtol 1, because ngspice lowers trtol for the whole circuit once a deck holds an XSPICE device, and the sequencer in d_cosim is one. They now set xtrtol to 7, the value at which the solver setting was chosen, and take about 29,000 points in place of 52,000 with the same codes at every corner, level and test code that the earlier run read (design notes, truncation tolerance with the sequencer in d_cosim). The clean-clone run of 07ec30c at trtol 1 took 8,034 s, and CI did not finish the sign-offs of 47e8239 and 0de1433 within its 120 minutes on a machine about as fast as this one.

The clean-clone run of f5ba202 took 5,045 s (84 minutes) here with nothing else on the machine and ended SIGNOFF OPEN for both configurations. Its spec check took 4,457 s, against 2,718 s for the whole of the clean-clone run of 2e82685. The model benches took 400 to 460 s of CPU each and the agreement benches about 1,100 s each, and the planted fault on the model reruns the model bench at every corner. The clean-clone run of 1e71269 took 6,942 s (116 minutes) here with nothing else on the machine, and ended SIGNOFF OPEN for both configurations, close to CI's 7,200 s. The clean-clone run of 93a30dc took 5,865 s (98 minutes) and ended SIGNOFF OPEN for both configurations. Other simulations (the first trim runs on the extracted DAC, one or two ngspice runs at a time) shared the machine for its first 30 minutes. signoff starts the runs in the order of the locked rows, so the conversions and test-mode runs go first and the supply runs start at about 53 minutes and end the sign-off. The sequencer's flow (`seq_flow`) takes about 7 minutes beside them. On a machine with 2 cores the sign-off would take about four times as long as on 8, far past CI's 120 minutes (an estimate from the CPU total, not a run).

The time points sit in the few ns after each clock edge, where the kit cells that switch set the points at the tight charge tolerance (an idle clock cycle takes about 210 points, of which 63 come from the 2 ns step limit). The steering gates per select group, the sequencer's gate netlist in d_cosim behind kit inverters, an RC strobe delay in place of eight delay gates, and a bench clock that starts four cycles before the start pulse cut the first 2.5 us of a tt run from 10,142 to 4,020 points, and trtol 7 a whole tt run from 52,591 to 28,866 (`doc/design_notes.md`). The settings tried against the points are in the design notes: a coarser charge tolerance halves the points but moves the PDF charge past the solver rows' 0.1 %, and reltol 3e-4 at the same truncation floor keeps the charge and takes 8 to 10 % fewer points but moved the drawn cells' first PD firing past its row, so it was not taken. The static inputs from ideal sources and the strobe delay without its input buffer would each save another 5 to 6 % of the points and were not taken either.

The conversion and test-mode runs each have a 90-minute limit and the supply runs 150 minutes (`minutes` in `signoff/top.toml`), doubled by `patience = 2`. Each run holds about 0.6 GB, so `make test` runs one job per core.
