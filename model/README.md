# Real-number model of the analog core

`cisar_model.sv` stands for cisar_core as the sequencer sees it. It holds the column sample on pix, the floating summing node vs and the charge fired onto PUC, PUF and PDF, and its latch reads the sign of vs at each latch_clk. With no parameter file it is the ideal converter, and with the sequencer RTL it converts exactly: signals of 0.3, 128.3, 320.3 and 640.3 LSB read 0, 128, 320 and 640.

## Ports

| port | direction | meaning |
|---|---|---|
| col | in, real | column voltage in V (reset level 1.1 V, the signal 0 to 0.64 V below it) |
| clk | in | 8 MHz clock, from which the model makes clk_dly |
| tg, az, pre_puc, pre_fine, prst, latch_clk, inj_puc, inj_puf, inj_pdf | in | the sequencer's strobes |
| sel_puc, sel_puf, sel_pdf [3:0] | in | select groups of 1, 1, 2 and 4 cells (bits 0 to 3) |
| clk_dly | out | clk delayed by strobe_ns |
| cmp | out | decision, high when vs is above its trip point, cmp_ns after latch_clk |

## Parameters

You give the parameters in a file named by `+model_params=FILE`, one `name value` a line. An unknown name or a line that cannot be read stops the run, and the model echoes every parameter that it takes (`cisar_model: parameter NAME VALUE`). Steps are in input LSB of lsb_v.

| parameter | ideal | meaning |
|---|---|---|
| gain_a | 0.55 | vs over pix while vs floats |
| couple_k | 0.2841 | pix over vs while pix floats, which sets the share of the reset search's shift lost when the TG closes again |
| lsb_v | 0.625 mV | input LSB |
| puf_cell, pdf_cell | 1 | fine cell step at the node's precharge level |
| puc_firing | 64 | coarse firing of 8 cells at the PUC precharge level |
| puf_group_0 to _3, pdf_group_0 to _3 | 1, 1, 2, 4 | cells of each select group |
| pu_slope | 0 | change of a PU cell's charge per volt of its node above the precharge level |
| pd_slope | 0 | change of a PD cell's charge per volt of its node below vdd |
| puf_node_v, pdf_node_v | 0 | rise (PUF) or fall (PDF) of the node per LSB fired onto it |
| puc_node_v, puc_couple | 0 | rise of PUC per LSB fired onto it, and per volt of vs |
| offset_v | 0 | comparator offset left after auto-zero, at vs |
| cmp_noise_v | 0 | rms noise of each decision, at vs |
| sample_noise_v | 0 | rms kT/C noise of each CDS sample, at pix |
| noise_seed | 1 | seed of the noise draws |
| strobe_ns, cmp_ns | 4.7, 1.0 | clk to clk_dly, latch_clk to cmp |

## Parameters from the blocks

`model_bench.py` takes the parameters at the corner from three decks that it builds from signoff's header and netlist, so the model sees the corner's trim table, process, supply and temperature.

- `benches/model_steps.sp` runs the DAC with the comparator on vs. It repeats the trim search's firings across the trip point (8 PUF, 8 PDF and one PUC firing over the same 64 LSB), fires each PDF and PUF select group alone, and then takes the pixel step and the 16 coarse firings of `benches/fullscale.sp`. The gain and the 16 coarse steps give the full scale, as in the conversion bench, and the model's 16 coarse firings after a 640 mV drop add up to it. The fine cells follow from the PUC/PUF and PDF/PUF ratios across the trip point, and each group's cells from its share of the four group steps.
- `benches/cell_charge.sp` gives the charge of a PU and a PD cell over its node's range, and a line fit gives pu_slope and pd_slope.
- `benches/noise.sp` gives the noise of a closing decision at vs (cmp_noise_v) and the kT/C of both samples (sample_noise_v is that of one).
- `benches/offset.sp`, without mismatch as the converter's own runs are, gives the step at vs that trips the latch after auto-zero (vos_mv), and offset_v is its negative.

The offset shifts the trip point of both CDS searches alike, but it moves the reset search's shift and with it the loss that the sequencer subtracts in steps of whole LSB, so it can move a code by one LSB.

## Linearity

The `model` bench converts a rising ramp from 3 LSB below 0 to 4 LSB above the full scale, 32 levels an LSB, through the sequencer RTL (`rtl/cisar_seq.sv`, with the kit's Verilog models as `make seq-check` uses them) and the model in Icarus (`cisar_model_tb.sv`). The transition level T(k) of code k is the ramp's start plus one step for every level that read below k, less half a step, which is the code density of a linear ramp and holds where the codes dither. The sequencer's code rounds down, so the ideal T(k) is k LSB.

INL and DNL are taken against the endpoint line through T(1) and T(1023), whose code width W is (T(1023) - T(1)) / 1022:

- INL(k) = (T(k) - T(1)) / W - (k - 1) for k = 1 to 1023, and inl_lsb is the largest magnitude.
- DNL(k) = (T(k + 1) - T(k)) / W - 1 for k = 1 to 1022, and dnl_lsb is the largest magnitude. A missing code reads -1.

The endpoint line leaves out the gain and offset error, which the conversion row holds against the corner's measured full scale, so inl_lsb is the bow and the steps alone. inl_fs_lsb is printed beside it against the ideal transitions k times the measured full scale over 1024, as the conversion row counts, and code_gain is the full scale's LSB over W.

The rows take INL and DNL from the static transfer, with the noise off. The same ramp with the noise on is printed as inl_lsb_noise and dnl_lsb_noise, where each transition also carries the spread of the code density over 32 levels an LSB (about 0.1 LSB at 0.4 LSB rms of noise).

## Agreement

The `agreement` bench takes the same parameters, converts 320 mV at the corner through the whole-converter deck (`benches/adc.sp`, every analog block as transistors), and converts the pixel levels that this run measured (raw_pix_reset and raw_pix_signal) in the model with its noise off, because ngspice's devices are silent in a transient. diff_lsb is the magnitude of the difference of code_transistors and code_model.

## Running by hand

```
signoff sim signoff/cisar.toml model --corner tt
signoff sim signoff/cisar.toml agreement --corner tt
```

`python3 model/model_bench.py model --reference` takes the parameters at the whole-converter reference setting (trapezoidal, chgtol 1e-16, a 0.5 ns step limit) from the SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR of a run.
