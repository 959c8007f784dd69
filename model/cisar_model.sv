// cisar analog core, real-number model

`timescale 1ns / 1ps

module cisar_model (
    input  real        col,
    input  logic       clk,
    input  logic       tg,
    input  logic       az,
    input  logic       pre_puc,
    input  logic       pre_fine,
    input  logic       prst,
    input  logic       latch_clk,
    input  logic       inj_puc,
    input  logic       inj_puf,
    input  logic       inj_pdf,
    input  logic [3:0] sel_puc,
    input  logic [3:0] sel_puf,
    input  logic [3:0] sel_pdf,
    output logic       clk_dly,
    output logic       cmp
);

    // Parameters
    // Defaults describe the ideal converter: one fine cell is one LSB of
    // 0.625 mV at the input, a coarse firing is 64 of them, and the reset
    // search keeps 27/32 of its shift when the TG closes again. A file named
    // by +model_params=FILE replaces any of them, one "name value" a line.
    real gain_a        = 0.55;      // vs over pix, vs floating
    real couple_k      = 0.2841;    // pix over vs, pix floating
    real lsb_v         = 0.625e-3;  // input LSB
    real puf_cell      = 1.0;       // PUF cell step in input LSB
    real pdf_cell      = 1.0;       // PDF cell step in input LSB
    real puc_firing    = 64.0;      // PUC firing of 8 cells in input LSB
    real offset_v      = 0.0;       // comparator offset left after auto-zero, at vs
    real strobe_ns     = 4.7;       // clk to clk_dly
    real cmp_ns        = 1.0;       // latch_clk to cmp

    // Select groups in cells, bits 0 to 3
    real puf_group[4] = '{1.0, 1.0, 2.0, 4.0};
    real pdf_group[4] = '{1.0, 1.0, 2.0, 4.0};

    // Charge against the output node
    // A PU cell's charge changes by pu_slope per volt of its node above the
    // precharge level, a PD cell's by pd_slope per volt below it. The fine
    // nodes move by their node_v per LSB fired onto them, and PUC also
    // follows vs by puc_couple.
    real pu_slope      = 0.0;
    real pd_slope      = 0.0;
    real puf_node_v    = 0.0;
    real pdf_node_v    = 0.0;
    real puc_node_v    = 0.0;
    real puc_couple    = 0.0;

    // Noise, rms
    real cmp_noise_v    = 0.0;      // per decision, at vs
    real sample_noise_v = 0.0;      // per CDS sample, at pix
    real noise_seed     = 1.0;

    task automatic load_parameters();
        string path, name;
        real   value;
        int    file, count;
        if (!$value$plusargs("model_params=%s", path)) return;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cisar_model: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            // Compare the names one by one, because Icarus 13 matches a
            // case on a string to its first item whatever the name.
            if (count == 2) begin
                if (name == "gain_a") gain_a = value;
                else if (name == "couple_k") couple_k = value;
                else if (name == "lsb_v") lsb_v = value;
                else if (name == "puf_cell") puf_cell = value;
                else if (name == "pdf_cell") pdf_cell = value;
                else if (name == "puc_firing") puc_firing = value;
                else if (name == "offset_v") offset_v = value;
                else if (name == "strobe_ns") strobe_ns = value;
                else if (name == "cmp_ns") cmp_ns = value;
                else if (name == "puf_group_0") puf_group[0] = value;
                else if (name == "puf_group_1") puf_group[1] = value;
                else if (name == "puf_group_2") puf_group[2] = value;
                else if (name == "puf_group_3") puf_group[3] = value;
                else if (name == "pdf_group_0") pdf_group[0] = value;
                else if (name == "pdf_group_1") pdf_group[1] = value;
                else if (name == "pdf_group_2") pdf_group[2] = value;
                else if (name == "pdf_group_3") pdf_group[3] = value;
                else if (name == "pu_slope") pu_slope = value;
                else if (name == "pd_slope") pd_slope = value;
                else if (name == "puf_node_v") puf_node_v = value;
                else if (name == "pdf_node_v") pdf_node_v = value;
                else if (name == "puc_node_v") puc_node_v = value;
                else if (name == "puc_couple") puc_couple = value;
                else if (name == "cmp_noise_v") cmp_noise_v = value;
                else if (name == "sample_noise_v") sample_noise_v = value;
                else if (name == "noise_seed") noise_seed = value;
                else $fatal(1, "cisar_model: unknown parameter %s in %s", name, path);
                $display("cisar_model: parameter %0s %0.9g", name, value);
            end
            else if (count != -1)
                $fatal(1, "cisar_model: cannot read a line of %s", path);
        end
        $fclose(file);
    endtask

    integer seed;

    initial begin
        load_parameters();
        seed = $rtoi(noise_seed);
    end

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Strobe delay
    initial clk_dly = 1'b0;
    always @(clk) clk_dly <= #(strobe_ns) clk;

    // Nodes
    // vs is held relative to the level that auto-zero leaves on it, so the
    // latch reads its sign. The charge fired onto each DAC node stays there
    // until the node is precharged again. The *_lsb sums count the input LSB
    // fired onto each node since its precharge, which sets its level.
    real pix = 0.0, vs = 0.0;
    real puc_held = 0.0, puf_held = 0.0, pdf_held = 0.0;
    real puc_lsb = 0.0, puf_lsb = 0.0, pdf_lsb = 0.0;

    function automatic int cells(input logic [3:0] sel);
        return sel[0] + sel[1] + 2 * sel[2] + 4 * sel[3];
    endfunction

    function automatic real puf_cells(input logic [3:0] sel);
        return sel[0] * puf_group[0] + sel[1] * puf_group[1] + sel[2] * puf_group[2] + sel[3] * puf_group[3];
    endfunction

    function automatic real pdf_cells(input logic [3:0] sel);
        return sel[0] * pdf_group[0] + sel[1] * pdf_group[1] + sel[2] * pdf_group[2] + sel[3] * pdf_group[3];
    endfunction

    // Move vs, and pix with it while pix floats
    task automatic move(input real step);
        if (!az) vs = vs + step;
        if (!tg) pix = pix + couple_k * step;
    endtask

    // Follow the column through the TG
    always @(col or tg) if (tg) begin
        if (!az) vs = vs + gain_a * (col - pix);
        pix = col;
    end

    // Freeze the kT/C noise of each sample as the TG opens
    always @(negedge tg) if (sample_noise_v > 0.0) begin
        real sample;
        sample = sample_noise_v * gauss();
        if (!az) vs = vs + gain_a * sample;
        pix = pix + sample;
    end

    always @(az) if (az) vs = 0.0; else vs = offset_v;

    // Fire the cell sets
    always @(posedge inj_puf) begin
        real step;
        step = puf_cell * (1.0 + pu_slope * puf_node_v * puf_lsb) * puf_cells(sel_puf);
        puf_lsb = puf_lsb + step;
        puf_held = puf_held + gain_a * lsb_v * step;
        move(gain_a * lsb_v * step);
    end

    always @(posedge inj_pdf) begin
        real step;
        step = pdf_cell * (1.0 + pd_slope * pdf_node_v * pdf_lsb) * pdf_cells(sel_pdf);
        pdf_lsb = pdf_lsb + step;
        pdf_held = pdf_held - gain_a * lsb_v * step;
        move(-gain_a * lsb_v * step);
    end

    always @(posedge inj_puc) begin
        real step;
        step = puc_firing * (1.0 + pu_slope * (puc_couple * vs + puc_node_v * puc_lsb)) * cells(sel_puc) / 8.0;
        puc_lsb = puc_lsb + step;
        puc_held = puc_held + gain_a * lsb_v * step;
        move(gain_a * lsb_v * step);
    end

    // Precharge the DAC nodes
    always @(posedge pre_puc) begin
        move(-puc_held);
        puc_held = 0.0;
        puc_lsb = 0.0;
    end

    always @(posedge pre_fine) begin
        move(-puf_held - pdf_held);
        puf_held = 0.0;
        pdf_held = 0.0;
        puf_lsb = 0.0;
        pdf_lsb = 0.0;
    end

    // Decide
    // cmp is high when vs lies above the trip point, which steps down.
    initial cmp = 1'b0;
    always @(posedge latch_clk) begin
        real noise;
        noise = cmp_noise_v > 0.0 ? cmp_noise_v * gauss() : 0.0;
        cmp <= #(cmp_ns) vs + noise > 0.0;
    end

endmodule
