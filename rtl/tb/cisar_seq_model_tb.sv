// cisar sequencer bench around the model

`timescale 1ns / 1ps

module cisar_seq_model_tb;

    localparam real PERIOD = 125.0;
    localparam real FIRST_EDGE = PERIOD / 2;
    localparam real LSB = 0.625e-3;
    localparam real RESET_LEVEL = 1.1;
    localparam int  NORMAL_DONE = 78;
    localparam int  TEST_DONE = 79;
    localparam int  TRAILING = 15;
    localparam int  OUTPUT_BITS = 37;

    // Drive the clock
    logic clk = 1'b0;
    always #(PERIOD / 2) clk = !clk;

    logic       rst_n = 1'b0, start = 1'b0, test_en = 1'b0;
    logic [9:0] test_code = '0;
    real        col = RESET_LEVEL;
    wire        clk_dly, cmp;
    wire        tg, tg_b, az, az_b, pre_puc, pre_puc_b, pre_fine, pre_fine_b;
    wire        prst, latch_clk, inj_puc, inj_puf, inj_pdf, tx, done;
    wire [3:0]  sel_puc, sel_puf, sel_pdf;
    wire [9:0]  code;

    cisar_seq seq (.*);
    cisar_model model (.*);

    wire [OUTPUT_BITS - 1:0] outputs = {tg, tg_b, az, az_b, pre_puc, pre_puc_b, pre_fine, pre_fine_b,
                                        prst, latch_clk, inj_puc, inj_puf, inj_pdf,
                                        sel_puc, sel_puf, sel_pdf, tx, code, done};

    // Bench pixel
    // The column sits at its reset level until the pixel transfers its charge
    // with tx, and returns to it once the conversion is done. A step of col
    // just after AZ opens, while the TG is still on, is held on vs as a
    // residual comparator offset would be.
    real signal_lsb = 0.0, residue_lsb = 0.0;

    always @(negedge az) begin
        #1.0;
        if (tg) col = col + residue_lsb * LSB;
    end

    always @(posedge tx) col = col - signal_lsb * LSB;

    always @(posedge done) col = RESET_LEVEL;

    // Watch for unknown outputs
    // An x that the gate models raise and clear within one time step has no
    // width, so an output counts as unknown only if it is still x or z 1 ps
    // later.
    logic                     watching = 1'b0, unknown_seen = 1'b0;
    logic [OUTPUT_BITS - 1:0] unknown_outputs;
    int                       unknown_cycle, cycle;

    always @(outputs) if (watching && !unknown_seen && $isunknown(outputs)) begin
        #0.001;
        if ($isunknown(outputs)) begin
            unknown_seen    = 1'b1;
            unknown_cycle   = cycle;
            unknown_outputs = outputs;
        end
    end

    // Time within the clock cycle
    function automatic real phase_ns();
        real since;
        since = $realtime - FIRST_EDGE;
        return since - PERIOD * $floor(since / PERIOD);
    endfunction

    function automatic int cells(input logic [3:0] sel);
        return sel[0] + sel[1] + 2 * sel[2] + 4 * sel[3];
    endfunction

    // Record the decisions and firings of each cycle
    int    latch_count, puf_count, pdf_count, puc_count;
    int    puf_cells, pdf_cells, puc_cells, strobe_faults;
    string strobe_note;
    logic  cmp_strobe;

    always @(posedge clk_dly) cmp_strobe = cmp;
    always @(posedge latch_clk) latch_count++;

    localparam int PUF = 0, PDF = 1, PUC = 2;

    realtime    rise_time[3];
    logic [3:0] rise_sel[3];
    logic       rise_cmp[3];

    task automatic strobe_fault(input string note);
        if (strobe_faults == 0) strobe_note = note;
        strobe_faults++;
    endtask

    task automatic strobe_rise(input int strobe, input string name, input logic [3:0] sel);
        if (phase_ns() >= PERIOD / 2)
            strobe_fault($sformatf("%s rose %.1f ns into the cycle, with clk low", name, phase_ns()));
        rise_time[strobe] = $realtime;
        rise_sel[strobe]  = sel;
        rise_cmp[strobe]  = cmp;
    endtask

    // The strobe falls with the delayed clock, so up to 10 ns after clk
    // falls is allowed.
    task automatic strobe_fall(input int strobe, input string name, input logic [3:0] sel);
        if ($realtime - rise_time[strobe] > PERIOD / 2 + 10.0)
            strobe_fault($sformatf("%s high for %.1f ns", name, $realtime - rise_time[strobe]));
        if (sel !== rise_sel[strobe] || cmp !== rise_cmp[strobe])
            strobe_fault($sformatf("%s steering moved during the firing", name));
    endtask

    always @(posedge inj_puf) begin puf_count++; puf_cells = cells(sel_puf); strobe_rise(PUF, "inj_puf", sel_puf); end
    always @(posedge inj_pdf) begin pdf_count++; pdf_cells = cells(sel_pdf); strobe_rise(PDF, "inj_pdf", sel_pdf); end
    always @(posedge inj_puc) begin puc_count++; puc_cells = cells(sel_puc); strobe_rise(PUC, "inj_puc", sel_puc); end
    always @(negedge inj_puf) strobe_fall(PUF, "inj_puf", sel_puf);
    always @(negedge inj_pdf) strobe_fall(PDF, "inj_pdf", sel_pdf);
    always @(negedge inj_puc) strobe_fall(PUC, "inj_puc", sel_puc);

    task automatic clear_cycle();
        latch_count = 0; puf_count = 0; pdf_count = 0; puc_count = 0;
        puf_cells = 0; pdf_cells = 0; puc_cells = 0;
    endtask

    // Measure done's width
    realtime done_rise = 0;
    int      done_rises = 0;
    real     done_width = 0.0;

    always @(posedge done) begin done_rise = $realtime; done_rises++; end
    always @(negedge done) done_width = $realtime - done_rise;

    `include "cisar_seq_schedule.svh"

    function automatic slot_t between_slot();
        slot_t s;
        s = idle_slot();
        s.prst = 0; s.az = 1; s.tg = 1; s.pre_puc = 1; s.pre_fine = 1;
        return s;
    endfunction

    // Checks
    // Each check passes or fails once per case. A failed check keeps the
    // first cycle that missed and counts the others.
    localparam int DECISIONS = 0, FIRINGS = 1, LEVELS = 2, PRST = 3, DONE = 4, CODE = 5, KNOWN = 6,
                   IDLE = 7, CHECKS = 8;

    string check_names[CHECKS] = '{"decisions", "firings", "levels", "prst", "done", "code", "known", "idle"};
    int    missed[CHECKS];
    string first_miss[CHECKS];
    int    cases = 0, checks = 0, failures = 0;

    task automatic miss(input int check, input string note);
        if (missed[check] == 0) first_miss[check] = $sformatf("cycle %0d: %s", cycle, note);
        missed[check]++;
    endtask

    task automatic begin_case();
        for (int check = 0; check < CHECKS; check++) begin
            missed[check] = 0;
            first_miss[check] = "";
        end
        unknown_seen = 1'b0;
        strobe_faults = 0;
        done_rises = 0;
        done_width = 0.0;
    endtask

    task automatic end_case(input string name, input logic [CHECKS - 1:0] used, input string result);
        int failed;
        if (unknown_seen) begin
            cycle = unknown_cycle;
            miss(KNOWN, $sformatf("outputs %b", unknown_outputs));
        end
        failed = 0;
        for (int check = 0; check < CHECKS; check++)
            if (used[check] && missed[check] != 0) begin
                failed++;
                if (missed[check] == 1) $display("  miss %s: %s", check_names[check], first_miss[check]);
                else $display("  miss %s: %s, and %0d more", check_names[check], first_miss[check],
                              missed[check] - 1);
            end
        cases++;
        checks += $countones(used);
        failures += failed;
        $display("case %s: %0d checks, %0d failed%s", name, $countones(used), failed, result);
    endtask

    // Sample one cycle
    logic       prst_high, prst_low, complements, done_now;
    logic [4:0] levels_now;
    logic [9:0] code_early, code_late;

    task automatic sample_cycle(input int stray_cycle, input logic stray_test);
        #2.0;
        if (cycle == 0 || cycle == stray_cycle + 1) begin
            start = 1'b0; test_en = $urandom; test_code = $urandom;
        end
        code_early = code;
        #38.0;
        prst_high = prst;
        #60.0;
        prst_low = prst;
        levels_now = {az, tg, pre_puc, pre_fine, tx};
        done_now = done;
        code_late = code;
        complements = az_b === !az && tg_b === !tg && pre_puc_b === !pre_puc && pre_fine_b === !pre_fine;
        if (cycle == stray_cycle) begin
            start = 1'b1; test_en = stray_test; test_code = $urandom;
        end
        #20.0;
    endtask

    // Compare one cycle with its slot
    logic stopped;

    task automatic check_slot(input slot_t s, input int check_activity, input int check_levels,
                              input logic test, input logic [9:0] value);
        int   want_puf, want_pdf, want_puc;
        logic up;
        want_puf = 0; want_pdf = 0; want_puc = 0;
        if (latch_count != s.decide)
            miss(check_activity, $sformatf("latch_clk pulsed %0d times, expected %0d", latch_count, s.decide));
        case (s.fire)
            SEARCH: begin
                up = !cmp_strobe;
                if (up) want_puf = 1; else want_pdf = 1;
            end
            UP: want_puf = 1;
            DOWN: want_pdf = 1;
            COARSE: if (!stopped) begin
                if (cmp_strobe) stopped = 1;
                else want_puc = 1;
            end
            LOAD: want_puc = 1;
            TEST_FINE: if (value[5:0] > 32) want_puf = 1; else want_pdf = 1;
            default: ;
        endcase
        if (puf_count != want_puf || pdf_count != want_pdf || puc_count != want_puc)
            miss(check_activity == DECISIONS ? FIRINGS : check_activity,
                 $sformatf("firings puf/pdf/puc %0d/%0d/%0d, expected %0d/%0d/%0d (cmp %b)",
                           puf_count, pdf_count, puc_count, want_puf, want_pdf, want_puc, cmp_strobe));
        else if ((want_puf && puf_cells != s.cells) || (want_pdf && pdf_cells != s.cells) ||
                 (want_puc && puc_cells != 8))
            miss(check_activity == DECISIONS ? FIRINGS : check_activity,
                 $sformatf("cells puf/pdf/puc %0d/%0d/%0d, expected %0d", puf_cells, pdf_cells, puc_cells,
                           want_puc ? 8 : s.cells));
        if (strobe_faults != 0) begin
            if (strobe_faults > 1) strobe_note = $sformatf("%s, and %0d more strobe faults", strobe_note,
                                                           strobe_faults - 1);
            miss(check_activity == DECISIONS ? FIRINGS : check_activity, strobe_note);
            strobe_faults = 0;
        end
        if (prst_high !== s.prst || prst_low !== 1'b0)
            miss(check_levels == LEVELS ? PRST : check_levels,
                 $sformatf("prst %b/%b with clk high/low, expected %b/0", prst_high, prst_low, s.prst));
        if (levels_now !== {s.az, s.tg, s.pre_puc, s.pre_fine, s.tx})
            miss(check_levels, $sformatf("az tg pre_puc pre_fine tx %b, expected %b", levels_now,
                                         {s.az, s.tg, s.pre_puc, s.pre_fine, s.tx}));
        else if (!complements)
            miss(check_levels, "a complement output differs from its level");
    endtask

    // Run one conversion and check it
    // The start pulse is raised late in a cycle and taken at the next edge,
    // cycle 0. A stray start pulse is raised in stray_cycle, with test_en the
    // other way round, and must be ignored.
    task automatic convert(input string name, input logic test, input logic [9:0] value,
                           input real signal, input real residue, input int expected,
                           input int spread, input int stray_cycle);
        int         last, done_cycle, difference;
        logic [9:0] result;
        slot_t      s;
        string      result_note;

        begin_case();
        signal_lsb  = test ? 0.0 : signal;
        residue_lsb = residue;
        last        = test ? TEST_DONE : NORMAL_DONE;
        done_cycle  = -1;
        stopped     = 0;

        @(posedge clk);
        #100.0;
        start = 1'b1; test_en = test; test_code = value;
        clear_cycle();
        @(posedge clk);

        for (cycle = 0; cycle <= last + TRAILING; cycle++) begin
            sample_cycle(stray_cycle, !test);
            if (cycle <= last) begin
                s = test ? test_slot(cycle, value) : normal_slot(cycle);
                check_slot(s, DECISIONS, LEVELS, test, value);
            end else
                check_slot(between_slot(), IDLE, IDLE, test, value);
            if (done_now === 1'b1 && cycle == last) begin
                done_cycle = cycle;
                result = code_late;
                if (code_early !== code_late)
                    miss(CODE, $sformatf("code moved from %0d to %0d while done was high", code_early, code_late));
            end else if (done_now !== 1'b0 || cycle == last)
                miss(DONE, $sformatf("done %b, expected high in cycle %0d only", done_now, last));
            clear_cycle();
            @(posedge clk);
        end

        cycle = last;
        if (done_rises != 1) miss(DONE, $sformatf("done rose %0d times", done_rises));
        else if (done_width < PERIOD - 1.0 || done_width > PERIOD + 1.0)
            miss(DONE, $sformatf("done high for %.1f ns", done_width));
        if (done_cycle < 0) begin
            miss(CODE, "no code, done never rose in its cycle");
            result_note = "";
        end else begin
            difference = int'(result) - expected;
            if ($isunknown(result) || difference < 0 || difference > spread) begin
                if (spread == 0) result_note = $sformatf("code %0d, expected %0d", result, expected);
                else result_note = $sformatf("code %0d, expected %0d to %0d", result, expected, expected + spread);
                miss(CODE, result_note);
            end
            result_note = $sformatf(" (code %0d, done in cycle %0d)", result, done_cycle);
        end
        end_case(name, '1, result_note);
    endtask

    // Check the idle state after reset
    task automatic after_reset();
        begin_case();
        clear_cycle();
        watching = 1'b1;
        for (cycle = 0; cycle < 4; cycle++) begin
            sample_cycle(-2, 1'b0);
            check_slot(between_slot(), IDLE, IDLE, 1'b0, '0);
            if (done_now !== 1'b0) miss(DONE, $sformatf("done %b after reset", done_now));
            clear_cycle();
            @(posedge clk);
        end
        end_case("outputs after reset", (1 << IDLE) | (1 << DONE) | (1 << KNOWN), "");
    endtask

    // Cases
    int named_codes[9] = '{0, 32, 33, 63, 64, 1023, 45, 530, 1000};
    int stray_cycles[10] = '{0, 5, 13, 15, 20, 30, 45, 60, 70, 77};

    initial begin
        int   seed;
        real  signal, residue;
        seed = 7;
        seed = $urandom(seed);

        #(3 * PERIOD + 10.0);
        rst_n = 1'b1;
        @(posedge clk);

        $display("group reset");
        after_reset();

        $display("group every code, signal in the middle of each code");
        for (int value = 0; value < 1024; value++) begin
            signal = value + 0.5;
            convert($sformatf("signal %.2f LSB", signal), 1'b0, '0, signal, 0.0, value, 0, -1);
        end

        $display("group fine sweep, ten signals in each code at both ends and mid-scale");
        for (int value = 0; value < 1024; value++)
            if (value < 32 || (value >= 496 && value < 528) || value >= 992)
                for (int tenth = 0; tenth < 10; tenth++) begin
                    signal = value + 0.05 + 0.1 * tenth;
                    convert($sformatf("signal %.2f LSB", signal), 1'b0, '0, signal, 0.0, value, 0, -1);
                end

        $display("group clamped signals");
        convert("signal 0 mV", 1'b0, '0, 0.0, 0.0, 0, 0, -1);
        convert("signal 640 mV", 1'b0, '0, 640.0e-3 / LSB, 0.0, 1023, 0, -1);
        convert("signal 700 mV", 1'b0, '0, 700.0e-3 / LSB, 0.0, 1023, 0, -1);
        convert("signal -5 mV", 1'b0, '0, -5.0e-3 / LSB, 0.0, 0, 0, -1);

        // An offset-free comparator would leave a test code exactly on its
        // decision threshold, where the model's rounding decides the last
        // bit, so every test-mode case carries a residue off the LSB grid.
        $display("group test codes");
        foreach (named_codes[index]) begin
            convert($sformatf("test code %0d, residue +0.37 LSB", named_codes[index]), 1'b1,
                    named_codes[index], 0.0, 0.37, named_codes[index], 0, -1);
            convert($sformatf("test code %0d, residue -0.37 LSB", named_codes[index]), 1'b1,
                    named_codes[index], 0.0, -0.37, named_codes[index], 0, -1);
        end

        $display("group every test code");
        for (int value = 0; value < 1024; value++) begin
            residue = value % 2 ? -0.37 : 0.37;
            convert($sformatf("test code %0d, residue %+.2f LSB", value, residue), 1'b1, value, 0.0,
                    residue, value, 0, -1);
        end

        // A residue moves the code's edges by up to one LSB, and a residue of
        // several LSB also moves the reset search, whose shift the TG loses
        // in part when it closes and the code corrects to the nearest LSB.
        // The code must then lie within one LSB of the signal.
        $display("group reset search residues");
        for (int step = -9; step <= 9; step++) begin
            residue = 1.7 * step + 0.03;
            convert($sformatf("signal 320.50 LSB, residue %+.2f LSB", residue), 1'b0, '0, 320.5, residue,
                    320, 1, -1);
            convert($sformatf("signal 900.50 LSB, residue %+.2f LSB", residue), 1'b0, '0, 900.5, residue,
                    900, 1, -1);
        end

        // Test mode runs one cycle late from cycle 39, so its stray pulses
        // fall one cycle later.
        $display("group start pulses during a conversion");
        foreach (stray_cycles[index]) begin
            convert($sformatf("signal 517.50 LSB, start in cycle %0d", stray_cycles[index]), 1'b0, '0,
                    517.5, 0.0, 517, 0, stray_cycles[index]);
            convert($sformatf("test code 777, start in cycle %0d", stray_cycles[index] + 1), 1'b1, 10'd777,
                    0.0, 0.37, 777, 0, stray_cycles[index] + 1);
        end

        $display("cases run: %0d", cases);
        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #(200_000_000.0);
        $display("sequencer bench timed out");
        $fatal(1);
    end

endmodule
