// cisar conversion sequencer

module cisar_seq #(
    parameter int RESET_LOSS = 5
) (
    input  logic       clk,
    input  logic       clk_dly,
    input  logic       rst_n,
    input  logic       start,
    input  logic       test_en,
    input  logic [9:0] test_code,
    input  logic       cmp,
    output logic       tg,
    output logic       tg_b,
    output logic       az,
    output logic       az_b,
    output logic       pre_puc,
    output logic       pre_puc_b,
    output logic       pre_fine,
    output logic       pre_fine_b,
    output logic       prst,
    output logic       latch_clk,
    output logic       inj_puc,
    output logic       inj_puf,
    output logic       inj_pdf,
    output logic [3:0] sel_puc,
    output logic [3:0] sel_puf,
    output logic [3:0] sel_pdf,
    output logic       tx,
    output logic [9:0] code,
    output logic       done
);

    // Phases
    // Every phase ends when its cycle count reaches 15 and starts at the value
    // that gives it its length. The two searches share the phase layout, so
    // the reset search enters at 6 and uses only the last five steps.
    typedef enum logic [3:0] {
        IDLE, AZ, RELEASE, RESET, SIGNAL, SHIFT, COARSE, CENTRE, FINE, DONE,
        TEST_AZ, TEST_LOAD, TEST_RESETTLE, TEST_SIGNAL
    } phase_t;

    function automatic logic [3:0] first_cycle(input phase_t p);
        case (p)
            AZ:            return 4'd2;
            RELEASE:       return 4'd14;
            RESET:         return 4'd6;
            SIGNAL:        return 4'd4;
            SHIFT:         return 4'd12;
            CENTRE:        return 4'd12;
            TEST_AZ:       return 4'd14;
            TEST_RESETTLE: return 4'd12;
            TEST_SIGNAL:   return 4'd11;
            COARSE, FINE, TEST_LOAD: return 4'd0;
            default:       return 4'd15;
        endcase
    endfunction

    phase_t     phase, phase_next;
    logic [3:0] cycle;
    logic       last, idle, accept, mode;

    assign last   = cycle == 4'd15;
    assign idle   = phase == IDLE || phase == DONE;
    assign accept = start && idle;

    // Step the phases
    always_comb begin
        case (phase)
            IDLE, DONE:    if (!accept)     phase_next = IDLE;
                           else if (test_en) phase_next = TEST_AZ;
                           else             phase_next = AZ;
            AZ:            phase_next = RELEASE;
            RELEASE:       phase_next = RESET;
            RESET:         if (mode) phase_next = TEST_SIGNAL;
                           else      phase_next = SIGNAL;
            SIGNAL:        phase_next = SHIFT;
            SHIFT:         phase_next = COARSE;
            COARSE:        phase_next = CENTRE;
            CENTRE:        phase_next = FINE;
            FINE:          phase_next = DONE;
            TEST_AZ:       phase_next = TEST_LOAD;
            TEST_LOAD:     phase_next = TEST_RESETTLE;
            TEST_RESETTLE: phase_next = RELEASE;
            TEST_SIGNAL:   phase_next = SHIFT;
            default:       phase_next = IDLE;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            cycle <= 4'd15;
        end else if (last) begin
            phase <= phase_next;
            cycle <= first_cycle(phase_next);
        end else
            cycle <= cycle + 4'd1;

    // Capture the mode and test code at start
    logic [9:0] load_code;
    logic       capture_clk;

    sky130_fd_sc_hd__dlclkp_1 capture_gate (.CLK(clk), .GATE(accept), .GCLK(capture_clk));

    always_ff @(posedge capture_clk or negedge rst_n)
        if (!rst_n) begin
            mode      <= 1'b0;
            load_code <= '0;
        end else begin
            mode      <= test_en;
            load_code <= test_code;
        end

    // Register the level outputs
    // Each level is decoded from the phase of the cycle before, and the group
    // is clocked only when one of them changes. Between conversions the
    // comparator is held in auto-zero with the TG on and the DAC precharged.
    typedef struct packed {
        logic az;
        logic tg;
        logic pre_puc;
        logic pre_fine;
        logic tx;
        logic done;
    } levels_t;

    levels_t levels, levels_next;
    logic    levels_clk;

    always_comb begin
        levels_next.az       = idle || (phase == AZ && !last) ||
                               (phase == TEST_AZ && cycle == 4'd14) ||
                               (phase == TEST_LOAD && last) || (phase == TEST_RESETTLE && !last);
        levels_next.tg       = idle || phase == AZ || (phase == RESET && last && !mode) ||
                               (phase == SIGNAL && !last) || (phase == TEST_AZ && cycle == 4'd14) ||
                               (phase == TEST_LOAD && last) || phase == TEST_RESETTLE;
        levels_next.pre_puc  = idle || (phase == AZ && cycle < 4'd14) ||
                               (phase == RESET && last && mode);
        levels_next.pre_fine = idle || (phase == AZ && cycle < 4'd14) ||
                               (phase == TEST_LOAD && last) ||
                               (phase == TEST_RESETTLE && cycle < 4'd14);
        levels_next.tx       = (phase == RESET && last && !mode) ||
                               (phase == SIGNAL && cycle >= 4'd4 && cycle <= 4'd6);
        levels_next.done     = phase == FINE && last;
    end

    sky130_fd_sc_hd__dlclkp_1 levels_gate (
        .CLK(clk), .GATE(levels_next != levels), .GCLK(levels_clk)
    );

    always_ff @(posedge levels_clk or negedge rst_n)
        if (!rst_n) levels <= 6'b111100;
        else        levels <= levels_next;

    assign az         = levels.az;
    assign az_b       = !levels.az;
    assign tg         = levels.tg;
    assign tg_b       = !levels.tg;
    assign pre_puc    = levels.pre_puc;
    assign pre_puc_b  = !levels.pre_puc;
    assign pre_fine   = levels.pre_fine;
    assign pre_fine_b = !levels.pre_fine;
    assign tx         = levels.tx;
    assign done       = levels.done;

    // Decode the present cycle
    logic searching, search_step, integrating, stopped;

    assign searching   = phase == RESET || phase == FINE;
    assign search_step = searching && cycle <= 4'd10;
    assign integrating = searching && cycle >= 4'd11 && !last;

    // Split the test code
    // A fine part above 32 is loaded as one more coarse step and a pull-up of
    // 64 minus the fine part. That pull-up is fired as the complement of the
    // low five bits, plus the single cell on select bit 1.
    logic       load_up, loading, test_fine, test_fires;
    logic [2:0] test_slot, load_full, load_cells;
    logic [3:0] partial_cells, cells;

    assign load_up       = load_code[5] && load_code[4:0] != 5'd0;
    assign load_full     = {load_code[5] && !load_up, load_code[4:3] ^ {2{load_up}}};
    assign load_cells    = load_code[2:0] ^ {3{load_up}};
    assign partial_cells = {load_cells[2], load_cells[1], load_up, load_cells[0]};
    assign test_slot     = {1'b0, cycle[1:0]};
    assign test_fine     = phase == TEST_SIGNAL && cycle >= 4'd12;
    assign loading       = phase == TEST_LOAD &&
                           (cycle < load_code[9:6] || (load_up && cycle == load_code[9:6]));

    // Choose the cells of a fine firing
    always_comb begin
        cells      = 4'b1111;
        test_fires = 1'b0;
        if (test_fine) begin
            if (test_slot == load_full) begin
                cells      = partial_cells;
                test_fires = load_cells != 3'd0 || load_up;
            end else
                test_fires = test_slot < load_full;
        end else if (searching)
            case (cycle)
                4'd7:    cells = 4'b1000;
                4'd8:    cells = 4'b0100;
                4'd9:    cells = 4'b0001;
                4'd10:   cells = 4'b0010;
                default: cells = 4'b1111;
            endcase
    end

    assign sel_puc = 4'b1111;
    assign sel_puf = cells;
    assign sel_pdf = cells;

    // Gate the strobes with the delayed clock
    // cmp settles a few ns after the decision edge and before clk_dly rises,
    // so the direction of a search step and the end of the coarse search are
    // taken from it directly. The flow constrains this path as an exception.
    logic fire_up, fire_down, fire_coarse;

    assign fire_up     = phase == SHIFT || (test_fine && test_fires && load_up) ||
                         (search_step && !cmp);
    assign fire_down   = phase == CENTRE || (test_fine && test_fires && !load_up) ||
                         (search_step && cmp);
    assign fire_coarse = loading || (phase == COARSE && !stopped && !cmp);

    assign inj_puf = clk_dly && fire_up;
    assign inj_pdf = clk_dly && fire_down;
    assign inj_puc = clk_dly && fire_coarse;
    assign prst    = clk_dly && phase != IDLE && !az && !integrating;

    // Pulse the latch clock at decision edges
    logic decide_next;

    assign decide_next = (last && (phase == RELEASE || phase == SHIFT || phase == CENTRE)) ||
                         (phase == COARSE && !last) ||
                         (searching && ((cycle >= 4'd5 && cycle <= 4'd9) || cycle == 4'd14)) ||
                         (phase == FINE && cycle == 4'd3);

    sky130_fd_sc_hd__dlclkp_1 latch_gate (.CLK(clk), .GATE(decide_next), .GCLK(latch_clk));

    // Accumulate the code
    // The accumulator holds the reset search's shift until that search
    // closes. It is then replaced by the closing decision less the share of
    // the shift that is lost when the TG closes for the signal sample (the TG
    // stays open in test mode, so nothing is lost there). Coarse steps add 64,
    // fine firings their cells, and each closing decision counts as a half
    // step. The sum spans -81 to 1105, so it is held in 12 signed bits.
    logic signed [11:0] sum, base, addend;
    logic signed [7:0]  loss;
    logic [5:0]         reset_shift;
    logic [3:0]         magnitude;
    logic               carry, sum_clk, reset_close, coarse_step;

    assign reset_close = phase == RESET && last;
    assign coarse_step = phase == COARSE && !stopped;

    assign reset_shift = sum[5:0];

    always_comb begin
        loss = '0;
        for (int shift = -16; shift <= 16; shift++)
            if (reset_shift == 6'(shift))
                loss = 8'((RESET_LOSS * shift + 16) >>> 5);
    end

    assign magnitude = cells == 4'b1111 ? 4'd8 : {1'b0, cells[3], cells[2], cells[1] | cells[0]};

    always_comb begin
        base  = sum;
        carry = 1'b0;
        if (reset_close) begin
            base   = {11'd0, cmp};
            addend = mode ? 12'hfff : ~12'(loss);
            carry  = 1'b1;
        end else if (coarse_step)
            addend = cmp ? 12'd0 : 12'd64;
        else if (last)
            addend = {12{cmp}};
        else begin
            if (phase == RESET && cycle == 4'd6) base = '0;
            addend = {8'd0, magnitude} ^ {12{cmp}};
            carry  = cmp;
        end
    end

    sky130_fd_sc_hd__dlclkp_1 sum_gate (
        .CLK(clk), .GATE(search_step || (searching && last) || coarse_step), .GCLK(sum_clk)
    );

    always_ff @(posedge sum_clk or negedge rst_n)
        if (!rst_n) begin
            sum     <= '0;
            stopped <= 1'b0;
        end else begin
            sum     <= base + addend + 12'(carry);
            stopped <= !reset_close && (stopped || (coarse_step && cmp));
        end

    // Clamp the code
    assign code = sum[11] ? 10'd0 : sum[10] ? 10'd1023 : sum[9:0];

endmodule
