Design review
=============

The plan was reviewed twice before design, by reading and hand arithmetic. The
first review (R1 to R12) was folded into the plan. The second (S1 to S4) came
after, and its fixes are in the blocks as built. The first circuit was then
reviewed from its netlists, benches and CI figures (T1 to T11). Each row names the test or run
that covers it. A test marked *not built yet* belongs to later work and stands
on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Test mode fired its coarse load while the OTA held vs, so each loaded
       step was about 48 LSB, not 64 (code 530 read about 402).
     - high
     - The load is fired inside the AZ phase with AZ and the TG open, so vs
       and pix float as in a search.
     - Row ``test_readback`` (transistors, codes 45, 530 and 1000, every
       corner).
   * - R2
     - With the steering switches above the cascode, a node reset every cycle
       was recharged from the output, so the charge moved by 8 % over PUC's
       range (about 10 LSB of INL).
     - high
     - Steering below the cascode. No node reset each cycle touches the
       output.
     - Bench ``cell_charge`` at every corner, rows ``inl`` (model) and
       ``conversion``.
   * - R3
     - The AZ switch on vs leaked about 0.2 nA with 1.2 V across it, and vr's
       did not, so a 630 mV signal read about 3.5 LSB low at ff and 125 C.
     - high
     - T-switches with a held middle node on vs, vr and the three DAC
       precharges. Leakage budget 20 pA per floating node at ff and 125 C.
     - Bench ``droop`` at ff_hot, row ``conversion`` at 630 mV at ff_hot.
   * - R4
     - Sixty free-running flip-flops would draw 12.5 uA against a 5 uA
       sequencer budget.
     - high
     - At most 12 flip-flops see every edge, the rest sit behind
       ``sky130_fd_sc_hd__dlclkp_1`` gates.
     - Row ``supply_current`` (transistors with the synthesised sequencer).
       Row ``free_clock_flops`` (at most 12, from the routed netlist).
   * - R5
     - The fine search did not fit its slot, and neither search had a closing
       decision after its last 1 LSB step.
     - medium
     - The sequence was recounted, with 15 fine firings and a closing
       decision after both searches.
     - Sequencer testbench (``make seq-check``), rows ``conversion_rate`` and
       ``conversion``, row ``logic_bench`` (sequencer bench around the
       model, firings of every step and the code of every input).
   * - R6
     - The latch decided on the edge that ended the injection, with 8 to 11 %
       of the charge still moving and 30 % of the previous residue left in
       the OTA.
     - high
     - Injection in clock high after a delay, pout held at its reset level
       meanwhile, integration in clock low and the decision at the next
       rising edge. The steering is combinational from the latch output.
     - Bench ``cmp_step`` at every corner, row ``conversion`` at ss_cold and
       ff_hot.
   * - R7
     - The CPU budget counted one deck, not the 21 whole-converter runs that
       the rows need.
     - medium
     - Conversion keeps the sequencer as transistors. Test mode runs the
       gate netlist in d_cosim, because the transistor deck runs far over
       6 minutes. Both whole-converter decks use trapezoidal integration at
       the default tolerances, 23 to 29 minutes per conversion run and 15 to
       19 per test-mode run with seven at once (CI b5f25fc), so that CI
       finishes within its 120 minutes; the accurate setting takes more than
       an hour per run. The budget is not met yet.
     - CPU times recorded in the README.
   * - R8
     - PDF could move 175 LSB in test mode, 45 mV from its floor at 1.62 V.
     - medium
     - A test fine part above 32 LSB loads one more coarse step and pulls up
       64 minus the fine part on PUF, so each fine node moves at most 144 LSB.
     - Bench ``cell_charge`` over 144 LSB at ss_cold, row ``test_readback``
       at code 1000.
   * - R9
     - The charge plan assumed grounded far plates, so the untrimmed coarse
       step was about 48 fine steps and trim spent its range on the nominal
       ratio.
     - medium
     - The plan is worked nodally and C_inj is sized per set.
     - Bench ``trim`` prints the codes at each process corner.
   * - R10
     - The code wrapped at both ends of the input range.
     - high
     - 11-bit signed arithmetic clamped to 0 to 1023.
     - Sequencer testbench and row ``logic_bench`` at 0, 640 and 700 mV
       and test codes 0 and 1023.
   * - R11
     - A preamp fast enough to settle at 2 uA was too noisy (445 uV in all).
     - high
     - Every decision starts from balance, and the closing decision of each
       search integrates for 4 cycles.
     - Row ``noise`` at every corner, bench ``cmp_step``.
   * - R12
     - The TG had a dead zone at ss_cold around a 0.9 V column.
     - high
     - Low-threshold devices with half-size dummies.
     - Bench ``tgate`` at every corner, row ``conversion`` at ss_cold.
   * - S1
     - pout was reset to an undriven hold capacitor (pref). A 630 mV signal
       keeps the OTA at its full 2 uA through the coarse search, which drives
       pref toward a rail, so the latch compares two nearly equal voltages.
     - high
     - pout is reset to the preamp's own mirror node, which carries the tail
       current whatever the input, and the latch compares with that node.
       Held 16 cycles 270 mV off the trip point, the node stayed within
       0.1 mV (comparator alone, tt).
     - Bench ``cmp_step`` and row ``conversion`` at 630 mV.
   * - S2
     - A full-scale signal pulls the floating PUC node about 0.25 V below vss,
       which forward-biases its precharge switch and multiplies its leakage
       at 125 C.
     - high
     - PUC and PUF are precharged to a driven level near 0.3 V (vpc, 0.31 to
       0.35 V over the corners). After a 640 mV signal PUC sits at +82 mV at
       ff_hot (``droop``).
     - Bench ``droop`` at ff_hot, row ``conversion`` at 630 mV at ff_hot.
   * - S3
     - Re-precharging PUC after the test-mode load removes only about 69 % of
       the loaded steps, because vs is driven back to trip while PUC floats.
     - high
     - Not fixed yet. With the sequencer in d_cosim, code 530 reads 368 at
       tt. A two-pass readback (a fixed baseline, then the programmed code
       fired upward) removes the dependence.
     - Row ``test_readback``, which stands on the pending list.
   * - S4
     - Closing the TG for the signal sample shrinks any vs shift made with pix
       floating by about 15 %, so a pre-shift fired then is worth 27 LSB and
       the reset correction loses a share.
     - medium
     - The pre-shift is fired after the TG opens. The code is corrected by
       5/32 of the reset search's shift, the share lost when pix is driven
       again.
     - Row ``conversion``, sequencer testbench.
   * - T1
     - Whole-converter runs took 23 to 29 minutes each with seven at once,
       with the sequencer as 2,446 transistors, a second core as the
       full-scale replica and 24 to 28 steering transistors in every cell.
     - high
     - Steering gates once per select group (cisar_steer_up, cisar_steer_dn),
       the sequencer's gate netlist in d_cosim behind kit inverters in every
       whole-converter run (the supply bench alone adds its transistor run),
       the full scale from a DAC-only run, an RC strobe delay in place of
       eight delay gates. The supply bench's sequencer replay runs at
       chgtol 1e-14, checked by its code. ngspice had lowered trtol to 1 in
       every deck with the d_cosim sequencer; with xtrtol 7, the setting of
       the solver study, a run takes about 29,000 points in place of
       52,000 and half the time, with the same codes. The 6-minute target
       is still not met: a coarser charge tolerance halves the time points
       but moves the PDF charge by 0.4 % or more, reltol 3e-4 moves it by
       0.24 %, device bypass by 0.3 to 0.6 % with no fewer points, and itl4
       left the points as they were. reltol 3e-4 with chgtol 3.3e-16 (the
       same truncation floor) kept the charge and took 8 to 10 % fewer
       points, but moved the drawn cells' first PD firing past its row, so
       it was not taken. The trim search starts at the stored table's codes
       and takes one or two runs per corner in place of six or seven.
     - CPU times in the README, from the CI run; the settings tried and the
       points by clock phase in the design notes (whole-converter time
       points against the solver setting, by clock phase, and truncation
       tolerance with the sequencer in d_cosim).
   * - T2
     - The charge per firing followed the step limit, because the default
       charge tolerance is larger than a firing. The sequencer hid a solver
       artefact behind eight delay cells.
     - high
     - One solver setting from a convergence study (trapezoidal, reltol
       1e-4, chgtol 1e-15, 2 ns step limit, trtol 7, which the decks with
       XSPICE devices keep through xtrtol). The delay cells are out of the
       RTL.
     - Rows ``solver_puf`` and ``solver_pdf`` (bench ``solver``, tt),
       ``make reference``.
   * - T3
     - The PU park level rises about 1.85 mV/K and the cascode's end level
       does not, so the charge per firing rises 17.8 % from 27 to 125 C.
     - high
     - cisar_park holds each cell type's park line a fixed margin from the
       level at which its cascode's source ends a firing. The PU charge
       still bows up at both ends of the temperature range, through the
       kick of M1 as it opens and the swing's own curvature. A
       transmission-gate park switch and a long hvt reset switch in the PU
       cell halved the bow at ss_cold and ff_hot, and the park lines are
       flipped voltage followers. The vbp replica is now built of the PU
       cascode's own device and the park followers sit in their own wells,
       which took the bow from 3.6 to 4.6 % down to 1.1 to 2.2 %; what is
       left is the curvature of res_high_po in the swing. Every attempt is in
       the design notes.
     - Rows ``cell_temp_pu`` and ``cell_temp_pd`` (bench ``cell_temp``,
       every corner) and ``fs_drift``, those missed on the pending list.
   * - T4
     - PU and PD charges drift apart with temperature (PDF/PUF 0.80 at
       125 C), and no bench saw it.
     - high
     - The PD cells park at their own tracking line, vpkd, instead of vcm.
       Rn is longer, so the PD charge sits 8 % above the PU charge at tt and
       the PDF trim code near the middle of its range.
     - Rows ``drift_pdf_ratio`` and ``drift_puc_ratio`` (bench ``fsdrift``),
       row ``conversion`` at ss_cold and ff_hot.
   * - T5
     - The cascode is one 0.42/1.0 device, whose output conductance moves the
       charge 0.5 % (PU) and 2.5 % (PD) over the node range.
     - medium
     - Not fixed. The slope is the cascode's DIBL at the end of a firing.
       Stacked PU cascodes and longer or wider single devices were no
       better than 0.45 %, and a PD stack with an lvt upper device reached
       0.46 to 0.69 % but took 13 to 19 % of the charge (design notes,
       charge slope from the cascode's DIBL).
     - Rows ``cell_charge_pu_flat`` and ``cell_charge_pd_flat``, on the
       pending list.
   * - T6
     - The trim deck loaded vs with an ideal 15 fF, and took its LSB from a
       step far from the trip point.
     - medium
     - The comparator on vs in every DAC bench. The trim's ratios are taken
       over one 64 LSB span at the trip point and its LSB is the DAC-only
       full scale over 1024.
     - Bench ``trim`` and its rows at every corner, bench ``fullscale``
       inside ``conversion``.
   * - T7
     - Test-mode readback loses about 30 % of the loaded coarse steps (S3).
     - high
     - Not fixed in the present circuit. A two-pass readback (each pass
       from a fixed drop made by clearing PUC through a test-only T-switch,
       the second firing the code upward first) read within 2 LSB in the
       runs made, but it doubles every test-mode run, and its clear switch
       is not in the drawn DAC, so it is held back (design notes).
     - Row ``test_readback``, on the pending list.
   * - T8
     - The parked PU cascodes leak about 1.7 nA into PUC at ff_hot, 44 LSB of
       vs droop in 8 us.
     - high
     - The cascodes are parked about 0.5 V off. The leak was found in
       cisar_calcap instead: an off bit's floating plate fell below vss with
       PUC and turned its switch on. The off plates are now preset to vcm,
       and the plate switches to vss are stacks of three. The PD cells
       share their cascode drains in mirrored pairs, which halves each
       drain's junction, and the droop bench runs at gmin 1e-15, where the
       figures no longer move with gmin. PUC still droops past its row,
       where the PU drains and the open trim plates no longer cancel.
     - Rows ``droop_*`` at ff_hot, on the pending list.
   * - T9
     - The tt code at 320 mV moved from 519 to 389 when the conversion
       started 0.5 us after reset instead of 1.5 us.
     - medium
     - No change was needed in the present deck: the tt conversion at
       320 mV read 516 with the start 0.5 us after reset and 517 with it
       at 2 us. No wake-up time is stated.
     - Two runs by hand of the conversion deck (tt, schematic), in the
       design notes (first conversion after reset).
   * - T10
     - Offset sigma over 0.5 mV at ff_hot and at tt, 1.98 V, 125 C; only tt
       had been run.
     - high
     - A third 1 uA tail unit raises the preamp's gm (0.442 mV at ff_hot).
     - Row ``offset`` at three corners.
   * - T11
     - cmp came up to 4.46 ns after latch_clk at ss_cold, after clk_dly;
       the constraints assumed 1 ns.
     - high
     - A PMOS-input latch whose drive follows the preamp mirror: 1.45 ns.
     - Rows ``cmp_before_strobe_slow`` and ``cmp_before_strobe_fast``,
       and ``logic_setup_slow`` and ``logic_setup_fast`` with the
       three-stage strobe delay (7.69 ns at ss_cold).
