// cisar sequencer for d_cosim, every pin inverted

`timescale 1ns / 1ps

// The converter decks read and drive the gate netlist through single kit
// inverters, which cost half the time points of buffers, so every pin is
// inverted here once more.
module cisar_seq_cosim (
    input  logic       clk_b,
    input  logic       clk_dly_b,
    input  logic       rst_n_b,
    input  logic       start_b,
    input  logic       test_en_b,
    input  logic [9:0] test_code_b,
    input  logic       cmp_b,
    output logic       tg_n,
    output logic       tg_b_n,
    output logic       az_n,
    output logic       az_b_n,
    output logic       pre_puc_n,
    output logic       pre_puc_b_n,
    output logic       pre_fine_n,
    output logic       pre_fine_b_n,
    output logic       prst_n,
    output logic       latch_clk_n,
    output logic       inj_puc_n,
    output logic       inj_puf_n,
    output logic       inj_pdf_n,
    output logic [3:0] sel_puc_n,
    output logic [3:0] sel_puf_n,
    output logic [3:0] sel_pdf_n,
    output logic       tx_n,
    output logic [9:0] code_n,
    output logic       done_n
);

    logic       tg, tg_b, az, az_b, pre_puc, pre_puc_b, pre_fine, pre_fine_b, prst, latch_clk;
    logic       inj_puc, inj_puf, inj_pdf, tx, done;
    logic [3:0] sel_puc, sel_puf, sel_pdf;
    logic [9:0] code;

    cisar_seq seq (
        .clk(~clk_b), .clk_dly(~clk_dly_b), .rst_n(~rst_n_b), .start(~start_b),
        .test_en(~test_en_b), .test_code(~test_code_b), .cmp(~cmp_b),
        .tg(tg), .tg_b(tg_b), .az(az), .az_b(az_b), .pre_puc(pre_puc), .pre_puc_b(pre_puc_b),
        .pre_fine(pre_fine), .pre_fine_b(pre_fine_b), .prst(prst), .latch_clk(latch_clk),
        .inj_puc(inj_puc), .inj_puf(inj_puf), .inj_pdf(inj_pdf),
        .sel_puc(sel_puc), .sel_puf(sel_puf), .sel_pdf(sel_pdf),
        .tx(tx), .code(code), .done(done)
    );

    assign {tg_n, tg_b_n, az_n, az_b_n, pre_puc_n, pre_puc_b_n, pre_fine_n, pre_fine_b_n, prst_n, latch_clk_n} =
           ~{tg, tg_b, az, az_b, pre_puc, pre_puc_b, pre_fine, pre_fine_b, prst, latch_clk};
    assign {inj_puc_n, inj_puf_n, inj_pdf_n, tx_n, done_n} = ~{inj_puc, inj_puf, inj_pdf, tx, done};
    assign sel_puc_n = ~sel_puc;
    assign sel_puf_n = ~sel_puf;
    assign sel_pdf_n = ~sel_pdf;
    assign code_n    = ~code;

endmodule
