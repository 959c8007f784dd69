// cisar sequencer reset test

`timescale 1ns / 1ps

module cisar_seq_reset_tb;

    localparam real PERIOD = 125.0;
    localparam real CLK_DELAY = 2.7;
    localparam real CMP_DELAY = 1.0;
    localparam int  OUTPUT_BITS = 37;

    // Drive the clocks
    // The clock can be held low to reset the sequencer without edges.
    logic running = 1'b1, clk = 1'b0, clk_dly = 1'b0;
    always #(PERIOD / 2) clk = running ? !clk : 1'b0;
    always @(clk) clk_dly <= #(CLK_DELAY) clk;

    logic       rst_n, start, test_en, cmp;
    logic [9:0] test_code;
    wire        tg, tg_b, az, az_b, pre_puc, pre_puc_b, pre_fine, pre_fine_b;
    wire        prst, latch_clk, inj_puc, inj_puf, inj_pdf, tx, done;
    wire [3:0]  sel_puc, sel_puf, sel_pdf;
    wire [9:0]  code;

    cisar_seq dut (.*);

    wire [OUTPUT_BITS - 1:0] outputs = {tg, tg_b, az, az_b, pre_puc, pre_puc_b, pre_fine, pre_fine_b,
                                        prst, latch_clk, inj_puc, inj_puf, inj_pdf,
                                        sel_puc, sel_puf, sel_pdf, tx, code, done};

    // Decide at each latch pulse
    // The latch output is unknown until its first decision, as at power-up.
    logic [31:0] decisions = 32'h5a3c_96e1;

    always @(posedge latch_clk) begin
        decisions = {decisions[30:0], decisions[31] ^ decisions[21] ^ decisions[1] ^ decisions[0]};
        cmp <= #(CMP_DELAY) decisions[0];
    end

    // Sample the outputs after release
    // Every output bit that is x or z in any sample counts once per case.
    // Samples fall with clk and clk_dly high, with clk high alone and with
    // both low, so the strobes are seen in each state.
    int cases = 0, total = 0;
    logic [OUTPUT_BITS - 1:0] unknown;

    task automatic sample_after_release(input string name);
        unknown = '0;
        repeat (4) begin
            @(posedge clk);
            #(CLK_DELAY + 5.0);
            unknown |= outputs ^ outputs;
            #20.0;
            unknown |= outputs ^ outputs;
            @(negedge clk);
            #30.0;
            unknown |= outputs ^ outputs;
        end
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (unknown[bit_index] !== 1'b0) unknown[bit_index] = 1'b1;
        cases++;
        total += $countones(unknown);
        $display("case %s: %0d unknown outputs %b", name, $countones(unknown), unknown);
    endtask

    // Start one conversion
    task automatic begin_conversion(input logic test, input logic [9:0] value);
        @(negedge clk);
        start = 1'b1; test_en = test; test_code = value;
        @(negedge clk);
        start = 1'b0; test_en = 1'b0; test_code = 10'bx;
    endtask

    // Reset inside a conversion
    // The reset falls at an offset into the chosen cycle and is held for
    // less than one period, so it also lands while strobes are high.
    task automatic reset_in_conversion(input logic test, input int cycle, input real offset);
        string mode;
        mode = test ? "test-mode" : "normal";
        begin_conversion(test, 10'd583);
        repeat (cycle) @(posedge clk);
        #(offset);
        rst_n = 1'b0;
        #(PERIOD * 0.6);
        rst_n = 1'b1;
        sample_after_release($sformatf("%s conversion, reset in cycle %0d at %.1f ns", mode, cycle, offset));
        repeat (2) @(posedge clk);
    endtask

    // Registers as at power-up
    task automatic unknown_registers();
        force dut.phase = 4'bx;
        force dut.left = 4'bx;
        force dut.levels = 'x;
        force dut.sum = 'x;
        force dut.stopped = 1'bx;
    endtask

    task automatic release_registers();
        release dut.phase;
        release dut.left;
        release dut.levels;
        release dut.sum;
        release dut.stopped;
    endtask

    initial begin
        // Reset from power-up with the clock running
        rst_n = 1'b0; start = 1'b0; test_en = 1'b0; test_code = 10'bx; cmp = 1'bx;
        #(3 * PERIOD + 17.0);
        rst_n = 1'b1;
        sample_after_release("power-up, reset held from time 0");

        // Reset from power-up after unreset cycles
        unknown_registers();
        cmp = 1'bx;
        #(2 * PERIOD);
        release_registers();
        #(PERIOD + 3.0);
        rst_n = 1'b0;
        #40.0;
        rst_n = 1'b1;
        sample_after_release("power-up, short reset with the clock running");

        // Reset from power-up with the clock stopped
        @(negedge clk);
        running = 1'b0;
        unknown_registers();
        cmp = 1'bx;
        #(PERIOD);
        release_registers();
        rst_n = 1'b0;
        #(PERIOD);
        rst_n = 1'b1;
        #(PERIOD);
        running = 1'b1;
        sample_after_release("power-up, reset with the clock stopped");

        // Reset in every phase of a normal conversion
        reset_in_conversion(1'b0, 2, 1.0);
        reset_in_conversion(1'b0, 13, 70.0);
        reset_in_conversion(1'b0, 15, 4.0);
        reset_in_conversion(1'b0, 17, 30.0);
        reset_in_conversion(1'b0, 23, 90.0);
        reset_in_conversion(1'b0, 28, 10.0);
        reset_in_conversion(1'b0, 40, 3.5);
        reset_in_conversion(1'b0, 45, 5.0);
        reset_in_conversion(1'b0, 59, 64.0);
        reset_in_conversion(1'b0, 64, 3.0);
        reset_in_conversion(1'b0, 70, 100.0);
        reset_in_conversion(1'b0, 75, 20.0);
        reset_in_conversion(1'b0, 77, 62.0);
        reset_in_conversion(1'b0, 78, 2.0);

        // Reset in the test-mode phases
        reset_in_conversion(1'b1, 1, 6.0);
        reset_in_conversion(1'b1, 5, 3.0);
        reset_in_conversion(1'b1, 20, 80.0);
        reset_in_conversion(1'b1, 30, 4.0);
        reset_in_conversion(1'b1, 36, 3.2);

        $display("cases run: %0d", cases);
        $display("unknown_outputs = %0d", total);
        $finish(0);
    end

    initial begin
        #(2_000_000.0);
        $display("reset test timed out");
        $fatal(1);
    end

endmodule
