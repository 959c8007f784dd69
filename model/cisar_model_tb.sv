// cisar conversions through the real-number model

`timescale 1ns / 1ps

module cisar_model_tb;

    localparam real PERIOD = 125.0;
    localparam int  CYCLES_MAX = 100;

    // Drive the clock
    logic clk = 1'b0;
    always #(PERIOD / 2) clk = !clk;

    logic       rst_n = 1'b0, start = 1'b0, test_en = 1'b0;
    logic [9:0] test_code = '0;
    real        col = 1.1;
    wire        clk_dly, cmp, tg, tg_b, az, az_b, pre_puc, pre_puc_b, pre_fine, pre_fine_b;
    wire        prst, latch_clk, inj_puc, inj_puf, inj_pdf, tx, done;
    wire [3:0]  sel_puc, sel_puf, sel_pdf;
    wire [9:0]  code;

    cisar_seq seq (.*);

    cisar_model core (
        .col, .clk, .tg, .az, .pre_puc, .pre_fine, .prst, .latch_clk,
        .inj_puc, .inj_puf, .inj_pdf, .sel_puc, .sel_puf, .sel_pdf, .clk_dly, .cmp
    );

    // Drop the column to the signal level while tx is high
    real reset_v, signal_v;
    always @(posedge tx) col = signal_v;

    // Convert each "reset_v signal_v" line of +levels=FILE
    initial begin
        string path;
        int    file, count, index, cycles;
        if (!$value$plusargs("levels=%s", path)) $fatal(1, "cisar_model_tb: no +levels=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cisar_model_tb: cannot open %s", path);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        index = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f\n", reset_v, signal_v);
            if (count == -1) break;
            if (count != 2) $fatal(1, "cisar_model_tb: cannot read line %0d of %s", index + 1, path);
            col = reset_v;
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            cycles = 0;
            while (!done) begin
                @(negedge clk);
                cycles++;
                if (cycles > CYCLES_MAX) $fatal(1, "cisar_model_tb: conversion %0d never ended", index);
            end
            $display("conversion %0d code %0d", index, code);
            index++;
            @(negedge clk);
        end
        $fclose(file);
        $display("conversions %0d", index);
        $finish;
    end

endmodule
