// cisar sequencer testbench

`timescale 1ns / 1ps

module cisar_seq_tb;

    localparam real PERIOD = 125.0;
    localparam real CLK_DELAY = 8.0;
    localparam real CMP_DELAY = 3.0;
    localparam real LOSS = 5.0 / 32.0;
    localparam int LAST_DONE = 79;

    // Drive the clocks
    logic clk = 1'b0, clk_dly = 1'b0;
    always #(PERIOD / 2) clk = !clk;
    always @(clk) clk_dly <= #(CLK_DELAY) clk;

    logic       rst_n = 1'b0, start = 1'b0, test_en = 1'b0, cmp = 1'b0;
    logic [9:0] test_code = '0;
    wire        tg, tg_b, az, az_b, pre_puc, pre_puc_b, pre_fine, pre_fine_b;
    wire        prst, latch_clk, inj_puc, inj_puf, inj_pdf, tx, done;
    wire [3:0]  sel_puc, sel_puf, sel_pdf;
    wire [9:0]  code;

    cisar_seq dut (.*);

    int passed = 0, failed = 0, errors = 0;

    // Track the residue on vs
    // The residue is in LSB at the input, firings move it by whole cells, and
    // the latch reads its sign. Charge fired onto a DAC node stays there until
    // the node is precharged again, and the shift fired while the TG is open
    // loses LOSS of itself when the TG closes.
    real residue = 0.0, offset = 0.0, signal = 0.0;
    real puc_held = 0.0, fine_held = 0.0, floating_shift = 0.0;

    function automatic int cells(input logic [3:0] sel);
        return sel[0] + sel[1] + 2 * sel[2] + 4 * sel[3];
    endfunction

    task automatic move(input real lsb);
        if (!az) residue = residue + lsb;
        if (!tg) floating_shift = floating_shift + lsb;
    endtask

    always @(posedge inj_puf) begin
        fine_held = fine_held + cells(sel_puf);
        move(cells(sel_puf));
    end

    always @(posedge inj_pdf) begin
        fine_held = fine_held - cells(sel_pdf);
        move(-cells(sel_pdf));
    end

    always @(posedge inj_puc) begin
        puc_held = puc_held + 8 * cells(sel_puc);
        move(8 * cells(sel_puc));
    end

    always @(posedge pre_puc) begin
        if (!az) residue = residue - puc_held;
        puc_held = 0.0;
    end

    always @(posedge pre_fine) begin
        if (!az) residue = residue - fine_held;
        fine_held = 0.0;
    end

    always @(az) residue = offset;

    always @(negedge tg) floating_shift = 0.0;

    always @(posedge tg) if (!az) residue = residue - LOSS * floating_shift;

    always @(posedge tx) residue = residue - signal;

    // An upset inverts one decision, as a comparator error would
    logic upset = 1'b0;

    always @(posedge latch_clk) cmp <= #(CMP_DELAY) (residue > 0.0) ^ upset;

    // Record the strobes of each cycle
    int   latch_rises, puf_rises, pdf_rises, puc_rises, strobe_faults;
    int   puf_cells, pdf_cells, puc_cells;
    logic cmp_at_fire;
    realtime dly_rise = 0, dly_fall = 0;

    always @(posedge clk_dly) dly_rise = $realtime;
    always @(negedge clk_dly) dly_fall = $realtime;

    task automatic strobe_rise(input string name, input logic [3:0] sel, output int cells_seen);
        if (!clk_dly || $realtime - dly_rise > 5.0) begin
            strobe_faults++;
            $display("  %s rose outside clk_dly at %0t", name, $realtime);
        end
        cells_seen = cells(sel);
        cmp_at_fire = cmp;
    endtask

    task automatic strobe_fall(input string name, input logic [3:0] sel, input int cells_seen);
        if (clk_dly || $realtime - dly_fall > 5.0) begin
            strobe_faults++;
            $display("  %s fell outside clk_dly at %0t", name, $realtime);
        end
        if (cells(sel) != cells_seen || cmp != cmp_at_fire) begin
            strobe_faults++;
            $display("  %s steering moved during the firing at %0t", name, $realtime);
        end
    endtask

    always @(posedge latch_clk) latch_rises++;
    always @(posedge inj_puf) begin puf_rises++; strobe_rise("inj_puf", sel_puf, puf_cells); end
    always @(posedge inj_pdf) begin pdf_rises++; strobe_rise("inj_pdf", sel_pdf, pdf_cells); end
    always @(posedge inj_puc) begin puc_rises++; strobe_rise("inj_puc", sel_puc, puc_cells); end
    always @(negedge inj_puf) strobe_fall("inj_puf", sel_puf, puf_cells);
    always @(negedge inj_pdf) strobe_fall("inj_pdf", sel_pdf, pdf_cells);
    always @(negedge inj_puc) strobe_fall("inj_puc", sel_puc, puc_cells);
    always @(posedge prst) if (!clk_dly) begin
        strobe_faults++;
        $display("  prst rose outside clk_dly at %0t", $realtime);
    end

    `include "cisar_seq_schedule.svh"

    // Compare one cycle with the schedule
    int   cycle;
    logic mode;
    logic [9:0] value;
    logic stopped;
    int   coarse_steps, reset_shift, signal_shift, reset_close, signal_close;
    int   done_cycle;
    logic [9:0] done_code;
    logic levels_az, levels_tg, levels_pre_puc, levels_pre_fine, levels_tx, levels_done;
    logic prst_high, prst_low, complements, cmp_now;

    task automatic fault(input string what);
        errors++;
        if (errors <= 20) $display("  cycle %0d: %s", cycle, what);
    endtask

    task automatic check_cycle();
        slot_t s;
        int    want_puf, want_pdf, want_puc, n_up, n_down;
        logic  up;
        s = mode ? test_slot(cycle, value) : normal_slot(cycle);
        want_puf = 0; want_pdf = 0; want_puc = 0;

        if (latch_rises != s.decide) fault($sformatf("latch_clk pulsed %0d times, expected %0d", latch_rises, s.decide));
        case (s.fire)
            SEARCH: begin
                up = !cmp_now;
                if (up) want_puf = 1; else want_pdf = 1;
                if (cycle_in_reset()) reset_shift += up ? s.cells : -s.cells;
                else signal_shift += up ? s.cells : -s.cells;
            end
            UP: want_puf = 1;
            DOWN: begin
                want_pdf = 1;
                signal_shift -= s.cells;
            end
            COARSE: if (!stopped) begin
                if (cmp_now) stopped = 1;
                else begin want_puc = 1; coarse_steps++; end
            end
            LOAD: want_puc = 1;
            TEST_FINE: if (value[5:0] > 32) want_puf = 1; else want_pdf = 1;
            default: ;
        endcase
        if (puf_rises != want_puf || pdf_rises != want_pdf || puc_rises != want_puc)
            fault($sformatf("firings puf/pdf/puc %0d/%0d/%0d, expected %0d/%0d/%0d",
                            puf_rises, pdf_rises, puc_rises, want_puf, want_pdf, want_puc));
        if (want_puf && puf_cells != s.cells) fault($sformatf("puf fired %0d cells, expected %0d", puf_cells, s.cells));
        if (want_pdf && pdf_cells != s.cells) fault($sformatf("pdf fired %0d cells, expected %0d", pdf_cells, s.cells));
        if (want_puc && puc_cells != 8) fault($sformatf("puc fired %0d cells, expected 8", puc_cells));
        if (prst_high !== s.prst || prst_low !== 1'b0)
            fault($sformatf("prst %b/%b in the two halves, expected %b/0", prst_high, prst_low, s.prst));
        if ({levels_az, levels_tg, levels_pre_puc, levels_pre_fine, levels_tx, levels_done} !==
            {s.az, s.tg, s.pre_puc, s.pre_fine, s.tx, s.done})
            fault($sformatf("az tg pre_puc pre_fine tx done %b%b%b%b%b%b, expected %b%b%b%b%b%b",
                            levels_az, levels_tg, levels_pre_puc, levels_pre_fine, levels_tx, levels_done,
                            s.az, s.tg, s.pre_puc, s.pre_fine, s.tx, s.done));
        if (!complements) fault("a complement output does not match its signal");
        if (s.decide && cycle == (mode ? 33 : 25)) reset_close = cmp_now;
        if (s.decide && cycle == (mode ? 78 : 77)) signal_close = cmp_now;
        if (levels_done) begin
            done_cycle = cycle;
            done_code  = code;
        end
    endtask

    function automatic logic cycle_in_reset();
        return cycle < (mode ? 34 : 26);
    endfunction

    // Run one conversion and check it
    int idle_cycles;

    task automatic convert(input logic test, input logic [9:0] test_value, input real lsb,
                           input real vs_offset, input int stray_start, input int upset_cycle,
                           output logic [9:0] result);
        mode = test; value = test_value; signal = test ? 0.0 : lsb; offset = vs_offset;
        residue = offset;
        stopped = 0; coarse_steps = 0; reset_shift = 0; signal_shift = 0;
        reset_close = 0; signal_close = 0; done_cycle = -1; errors = 0;

        @(negedge clk);
        start = 1'b1; test_en = test; test_code = test_value;
        @(posedge clk);

        for (cycle = 0; cycle < 90 && done_cycle < 0; cycle++) begin
            latch_rises = 0; puf_rises = 0; pdf_rises = 0; puc_rises = 0;
            #2.0;
            if (cycle == 0 || cycle == stray_start + 1) begin
                start = 1'b0; test_en = 1'b0; test_code = $urandom;
            end
            #(CLK_DELAY + CMP_DELAY);
            cmp_now = cmp;
            #(40.0 - CLK_DELAY - CMP_DELAY - 2.0);
            prst_high = prst;
            #60.0;
            prst_low = prst;
            levels_az = az; levels_tg = tg; levels_pre_puc = pre_puc;
            levels_pre_fine = pre_fine; levels_tx = tx; levels_done = done;
            complements = az_b === !az && tg_b === !tg && pre_puc_b === !pre_puc &&
                          pre_fine_b === !pre_fine;
            if (cycle == stray_start) begin
                start = 1'b1; test_en = !test; test_code = $urandom;
            end
            upset = cycle + 1 == upset_cycle;
            check_cycle();
            #(PERIOD - 100.0);
        end
        if (done_cycle < 0) fault("no done");
        else if (done_cycle > LAST_DONE) fault($sformatf("done in cycle %0d, after cycle %0d", done_cycle, LAST_DONE));
        if (strobe_faults != 0) fault($sformatf("%0d strobe timing faults", strobe_faults));
        strobe_faults = 0;
        result = done_code;

        // Let the idle state settle before the next start
        for (idle_cycles = 0; idle_cycles < 2; idle_cycles++) @(posedge clk);
    endtask

    // Score a result
    function automatic int formula(input logic test);
        int shift_loss, total;
        shift_loss = test ? 0 : $floor(LOSS * reset_shift + 0.5);
        total = 32 + 64 * coarse_steps + signal_shift - shift_loss + reset_close - signal_close;
        return total < 0 ? 0 : total > 1023 ? 1023 : total;
    endfunction

    task automatic score(input string name, input logic test, input real ideal, input logic [9:0] result);
        real clamped, tolerance;
        int  expected;
        clamped = ideal < 0.0 ? 0.0 : ideal > 1023.0 ? 1023.0 : ideal;
        tolerance = test ? 0.0 : 1.5;
        expected = formula(test);
        if (result !== expected[9:0]) fault($sformatf("code %0d, formula gives %0d", result, expected));
        if (result > clamped + tolerance || result < clamped - tolerance)
            fault($sformatf("code %0d is more than %.1f LSB from %.2f", result, tolerance, clamped));
        if (errors == 0) begin
            passed++;
            $display("pass  %-28s code %4d  done in cycle %0d", name, result, done_cycle);
        end else begin
            failed++;
            $display("FAIL  %-28s code %4d  (%0d faults)", name, result, errors);
        end
    endtask

    // Run the cases
    logic [9:0] result;
    real        lsb, vs_offset;
    int         seed, k;
    logic [37:0] outputs;
    int         test_values[9] = '{0, 32, 33, 63, 64, 1023, 45, 530, 1000};
    real        signals[15] = '{0.0, 0.3, -1.0, 31.6, 32.0, 63.5, 64.2, 320.25, 511.0,
                                512.5, 992.4, 1000.4, 1023.0, 1024.0, 1120.0};

    initial begin
        seed = 7;
        k = $urandom(seed);
        #(3 * PERIOD);
        rst_n = 1'b1;
        #(2 * PERIOD);
        outputs = {tg, tg_b, az, az_b, pre_puc, pre_puc_b, pre_fine, pre_fine_b, prst,
                   latch_clk, inj_puc, inj_puf, inj_pdf, sel_puc, sel_puf, sel_pdf,
                   tx, code, done};
        if ($isunknown(outputs)) begin
            failed++;
            $display("FAIL  outputs unknown after reset: %b", outputs);
        end else begin
            passed++;
            $display("pass  outputs known after reset");
        end

        $display("normal conversions");
        for (int i = 0; i < 15; i++) begin
            vs_offset = 0.37 + 0.5 * (i % 5) - 1.0;
            convert(1'b0, '0, signals[i], vs_offset, -1, -1, result);
            score($sformatf("signal %.2f LSB", signals[i]), 1'b0, signals[i], result);
        end
        convert(1'b0, '0, 1120.0, -14.6, -1, -1, result);
        score("signal 700 mV, offset -14.6", 1'b0, 1120.0, result);
        convert(1'b0, '0, 0.0, 15.3, -1, -1, result);
        score("signal 0, offset +15.3", 1'b0, 0.0, result);

        $display("test-mode conversions");
        for (int i = 0; i < 9; i++) begin
            convert(1'b1, test_values[i], 0.0, 0.37 - 0.2 * i, -1, -1, result);
            score($sformatf("test code %0d", test_values[i]), 1'b1, test_values[i], result);
        end

        $display("start pulses during conversions");
        for (int i = 0; i < 4; i++) begin
            convert(1'b0, '0, 700.3, 2.2, 5 + 22 * i, -1, result);
            score($sformatf("signal 700.3, start in %0d", 5 + 22 * i), 1'b0, 700.3, result);
            convert(1'b1, 10'd777, 0.0, -3.4, 3 + 22 * i, -1, result);
            score($sformatf("test code 777, start in %0d", 3 + 22 * i), 1'b1, 777.0, result);
        end

        $display("upset decisions");
        convert(1'b0, '0, 100.3, 0.6, -1, 16, result);
        score("signal 100.3, reset decision 1", 1'b0, 100.3, result);
        convert(1'b0, '0, 100.3, 0.6, -1, 50, result);
        score("signal 100.3, coarse decision 9", 1'b0, 100.3, result);
        convert(1'b1, 10'd45, 0.0, 0.6, -1, 55, result);
        score("test code 45, coarse decision 13", 1'b1, 45.0, result);

        $display("sweep");
        for (k = 0; k < 40; k++) begin
            lsb = ($urandom % 110000) / 100.0 - 20.0;
            vs_offset = ($urandom % 3000) / 100.0 - 15.0 + 0.003;
            convert(1'b0, '0, lsb, vs_offset, -1, -1, result);
            score($sformatf("signal %.2f LSB", lsb), 1'b0, lsb, result);
        end
        for (k = 0; k < 20; k++) begin
            value = $urandom;
            convert(1'b1, value, 0.0, ($urandom % 3000) / 100.0 - 15.0 + 0.003, -1, -1, result);
            score($sformatf("test code %0d", value), 1'b1, value, result);
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sequencer bench failed");
        $finish;
    end

    initial begin
        #(400_000_000);
        $fatal(1, "sequencer bench timed out");
    end

endmodule
