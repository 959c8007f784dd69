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
    // A phase runs until its count of cycles left reaches 0. Test mode has
    // its own release and reset-search phases, so no mode bit is stored.
    localparam logic [3:0] IDLE          = 4'd0;
    localparam logic [3:0] AZ            = 4'd1;
    localparam logic [3:0] RELEASE       = 4'd2;
    localparam logic [3:0] RESET         = 4'd3;
    localparam logic [3:0] SIGNAL        = 4'd4;
    localparam logic [3:0] SHIFT         = 4'd5;
    localparam logic [3:0] COARSE        = 4'd6;
    localparam logic [3:0] CENTRE        = 4'd7;
    localparam logic [3:0] FINE          = 4'd8;
    localparam logic [3:0] TEST_AZ       = 4'd9;
    localparam logic [3:0] TEST_LOAD     = 4'd10;
    localparam logic [3:0] TEST_RESETTLE = 4'd11;
    localparam logic [3:0] TEST_RELEASE  = 4'd12;
    localparam logic [3:0] TEST_RESET    = 4'd13;
    localparam logic [3:0] TEST_SIGNAL   = 4'd14;

    logic [3:0] phase, phase_next, left, length;
    logic       last, accept;

    assign last   = left == 4'd0;
    assign accept = start && phase == IDLE;

    // Step the phases
    always_comb begin
        case (phase)
            IDLE:          phase_next = !accept ? IDLE : test_en ? TEST_AZ : AZ;
            AZ:            phase_next = RELEASE;
            RELEASE:       phase_next = RESET;
            RESET:         phase_next = SIGNAL;
            SIGNAL:        phase_next = SHIFT;
            SHIFT:         phase_next = COARSE;
            COARSE:        phase_next = CENTRE;
            CENTRE:        phase_next = FINE;
            TEST_AZ:       phase_next = TEST_LOAD;
            TEST_LOAD:     phase_next = TEST_RESETTLE;
            TEST_RESETTLE: phase_next = TEST_RELEASE;
            TEST_RELEASE:  phase_next = TEST_RESET;
            TEST_RESET:    phase_next = TEST_SIGNAL;
            TEST_SIGNAL:   phase_next = SHIFT;
            default:       phase_next = IDLE;
        endcase
        case (phase_next)
            AZ:                     length = 4'd13;
            RELEASE, TEST_AZ,
            TEST_RELEASE:           length = 4'd1;
            RESET, TEST_RESET:      length = 4'd9;
            SIGNAL:                 length = 4'd11;
            SHIFT, CENTRE,
            TEST_RESETTLE:          length = 4'd3;
            TEST_SIGNAL:            length = 4'd4;
            COARSE, FINE,
            TEST_LOAD:              length = 4'd15;
            default:                length = 4'd0;
        endcase
    end

    // Count down the phase
    logic [7:0] state_next;

    assign state_next = last ? {phase_next, length} : {phase, left - 4'd1};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {phase, left} <= {IDLE, 4'd0};
        else        {phase, left} <= state_next;

    // Register the level outputs
    // The four levels that are high between conversions are held inverted,
    // so every flip-flop of the group resets to 0.
    typedef struct packed {
        logic az_b;
        logic tg_b;
        logic pre_puc_b;
        logic pre_fine_b;
        logic tx;
        logic done;
    } levels_t;

    levels_t levels, levels_next;
    logic    levels_clk, az_next, tg_next, pre_puc_next, pre_fine_next, tx_next, done_next;

    always_comb begin
        az_next = 1'b0; tg_next = 1'b0; pre_puc_next = 1'b0; pre_fine_next = 1'b0;
        tx_next = 1'b0; done_next = 1'b0;
        case (phase)
            IDLE: begin
                az_next = 1'b1; tg_next = 1'b1; pre_puc_next = 1'b1; pre_fine_next = 1'b1;
            end
            AZ: begin
                az_next = !last; tg_next = 1'b1;
                pre_puc_next = left >= 4'd2; pre_fine_next = left >= 4'd2;
            end
            RESET:         begin tg_next = last; tx_next = last; end
            TEST_RESET:    pre_puc_next = last;
            SIGNAL: begin
                tg_next = !last;
                tx_next = left >= 4'd9 && left <= 4'd11;
            end
            FINE:          done_next = last;
            TEST_AZ:       begin az_next = !last; tg_next = !last; end
            TEST_LOAD:     begin az_next = last; tg_next = last; pre_fine_next = last; end
            TEST_RESETTLE: begin az_next = !last; tg_next = 1'b1; pre_fine_next = left >= 4'd2; end
            default: ;
        endcase
    end

    assign levels_next = {!az_next, !tg_next, !pre_puc_next, !pre_fine_next, tx_next, done_next};

    // Clock the group in every cycle where a level can change. The first
    // idle cycle is found from done, which is high only then.
    logic levels_enable;

    assign levels_enable = (left <= 4'd1 && phase != IDLE) || left == 4'd4 || left == 4'd8 ||
                           levels.done;

    sky130_fd_sc_hd__dlclkp_1 levels_gate (.CLK(clk), .GATE(levels_enable), .GCLK(levels_clk));

    always_ff @(posedge levels_clk or negedge rst_n)
        if (!rst_n) levels <= '0;
        else        levels <= levels_next;

    assign az_b       = levels.az_b;
    assign az         = !levels.az_b;
    assign tg_b       = levels.tg_b;
    assign tg         = !levels.tg_b;
    assign pre_puc_b  = levels.pre_puc_b;
    assign pre_puc    = !levels.pre_puc_b;
    assign pre_fine_b = levels.pre_fine_b;
    assign pre_fine   = !levels.pre_fine_b;
    assign tx         = levels.tx;
    assign done       = levels.done;

    // Decode the present cycle
    logic searching, search_step, integrating, accumulating;

    assign searching    = phase == RESET || phase == TEST_RESET || phase == FINE;
    assign search_step  = searching && left >= 4'd5;
    assign integrating  = searching && !last && left <= 4'd4;
    assign accumulating = (phase == RESET || phase == FINE) && left >= 4'd5;

    // Split the test code
    // The accumulator holds the test code from the start pulse until the
    // fine part has been fired. A fine part above 32 is loaded as one more
    // coarse step and a pull-up of 64 minus the fine part, fired as the
    // complement of the low five bits plus the single cell on select bit 1.
    logic       load_up, loading, test_fine, test_fires;
    logic [1:0] test_slot;
    logic [2:0] load_full, load_cells;
    logic [3:0] partial_cells, cells;
    logic [10:0] sum;

    assign load_up       = sum[5] && sum[4:0] != 5'd0;
    assign load_full     = {sum[5] && !load_up, sum[4:3] ^ {2{load_up}}};
    assign load_cells    = sum[2:0] ^ {3{load_up}};
    assign partial_cells = {load_cells[2], load_cells[1], load_up, load_cells[0]};
    assign test_slot     = ~left[1:0];
    assign test_fine     = phase == TEST_SIGNAL && left <= 4'd3;

    // Fire one coarse step per cycle while the coarse part is above 0. Each
    // step takes 64 off the accumulator, and the extra step for a fine part
    // above 32 turns it negative.
    assign loading = phase == TEST_LOAD && !sum[10] && (sum[9:6] != 4'd0 || load_up);

    // Choose the cells of a fine firing
    always_comb begin
        cells      = 4'b1111;
        test_fires = 1'b0;
        if (test_fine) begin
            if ({1'b0, test_slot} == load_full) begin
                cells      = partial_cells;
                test_fires = load_cells != 3'd0 || load_up;
            end else
                test_fires = {1'b0, test_slot} < load_full;
        end else if (searching)
            case (left)
                4'd8:    cells = 4'b1000;
                4'd7:    cells = 4'b0100;
                4'd6:    cells = 4'b0001;
                4'd5:    cells = 4'b0010;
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
    logic fire_up, fire_down, fire_coarse, stopped;

    assign fire_up     = phase == SHIFT || (test_fine && test_fires && load_up) ||
                         (search_step && !cmp);
    assign fire_down   = phase == CENTRE || (test_fine && test_fires && !load_up) ||
                         (search_step && cmp);
    assign fire_coarse = loading || (phase == COARSE && !stopped && !cmp);

    assign inj_puf = clk_dly && fire_up;
    assign inj_pdf = clk_dly && fire_down;
    assign inj_puc = clk_dly && fire_coarse;
    assign prst    = clk_dly && !az && !integrating;

    // Pulse the latch clock at decision edges
    logic decide_next;

    assign decide_next = (last && (phase == RELEASE || phase == TEST_RELEASE ||
                                   phase == SHIFT || phase == CENTRE)) ||
                         (phase == COARSE && !last) ||
                         (searching && ((left >= 4'd6 && left <= 4'd10) || left == 4'd1)) ||
                         (phase == FINE && left == 4'd12);

    sky130_fd_sc_hd__dlclkp_1 latch_gate (.CLK(clk), .GATE(decide_next), .GCLK(latch_clk));

    // Accumulate the code
    // The reset search's shift is held until that search closes. It is then
    // replaced by the closing decision less the share of the shift that is
    // lost when the TG closes for the signal sample. Coarse steps add 64,
    // fine firings their cells, and each closing decision counts as a half
    // step. The sum spans -81 to 1105 and is held modulo 2048, so a sum
    // below 0 reads 1967 or more and one above 1023 reads 1024 to 1105.
    // In test mode the closing decision of the reset search waits in bit 10
    // until the fine part of the test code has been fired.
    logic [10:0] base, addend, total;
    logic signed [2:0]  loss;
    logic [3:0]         magnitude;
    logic               carry, sum_clk, load, reset_close, test_close, test_clear;
    logic               coarse_step, fine_close;

    assign load        = accept && test_en;
    assign reset_close = phase == RESET && last;
    assign test_close  = phase == TEST_RESET && last;
    assign test_clear  = phase == TEST_SIGNAL && last;
    assign coarse_step = phase == COARSE && !stopped;
    assign fine_close  = phase == FINE && last;

    // Look up the loss of each even shift from -16 to 16
    always_comb begin
        loss = '0;
        for (int shift = -16; shift <= 16; shift += 2)
            if (sum[5:1] == 5'(shift / 2))
                loss = 3'((RESET_LOSS * shift + 16) >>> 5);
    end

    always_comb begin
        magnitude = cells == 4'b1111 ? 4'd8 : {1'b0, cells[3], cells[2], cells[1] | cells[0]};
    end

    always_comb begin
        base   = sum;
        addend = '0;
        carry  = 1'b0;
        if (load)
            base = {1'b0, test_code};
        else if (test_close)
            base = {cmp, sum[9:0]};
        else if (test_clear)
            base = {10'd0, sum[10]};
        else if (reset_close) begin
            base   = {10'd0, cmp};
            addend = ~11'(loss);
            carry  = 1'b1;
        end else if (loading)
            addend = 11'h7c0;
        else if (coarse_step)
            addend = cmp ? 11'd0 : 11'd64;
        else if (fine_close)
            addend = {11{cmp}};
        else begin
            if (phase == RESET && left == 4'd9) base = '0;
            addend = {7'd0, magnitude} ^ {11{cmp}};
            carry  = cmp;
        end
    end

    sky130_fd_sc_hd__dlclkp_1 sum_gate (
        .CLK(clk),
        .GATE(load || accumulating || reset_close || test_close || test_clear ||
              loading || coarse_step || fine_close),
        .GCLK(sum_clk)
    );

    assign total = base + addend + 11'(carry);

    // Reset only the two bits that clamp the code to 0. The others are
    // written before any of them is used.
    always_ff @(posedge sum_clk or negedge rst_n)
        if (!rst_n) sum[10:9] <= 2'b11;
        else        sum[10:9] <= total[10:9];

    always_ff @(posedge sum_clk) begin
        sum[8:0] <= total[8:0];
        stopped   <= phase == COARSE && (stopped || cmp);
    end

    // Clamp the code
    assign code = !sum[10] ? sum[9:0] : sum[9] ? 10'd0 : 10'd1023;

endmodule
