// cisar sequencer schedule

// Cycle numbers count from the clock edge that takes the start pulse.
typedef enum {NONE, SEARCH, UP, DOWN, COARSE, LOAD, TEST_FINE} fire_t;

typedef struct packed {
    logic  decide;
    fire_t fire;
    int    cells;
    logic  prst;
    logic  az, tg, pre_puc, pre_fine, tx, done;
} slot_t;

function automatic slot_t idle_slot();
    slot_t s;
    s.decide = 0; s.fire = NONE; s.cells = 8; s.prst = 1;
    s.az = 0; s.tg = 0; s.pre_puc = 0; s.pre_fine = 0; s.tx = 0; s.done = 0;
    return s;
endfunction

function automatic slot_t normal_slot(input int n);
    slot_t s;
    s = idle_slot();
    if (n <= 13) begin
        s.az = 1; s.tg = 1; s.prst = 0;
        s.pre_puc = n <= 12; s.pre_fine = n <= 12;
    end else if (n == 14) s.tg = 1;
    else if (n >= 16 && n <= 20) begin
        s.decide = 1; s.fire = SEARCH;
        s.cells = n == 16 ? 8 : n == 17 ? 4 : n == 18 ? 2 : 1;
    end else if (n >= 21 && n <= 24) s.prst = 0;
    else if (n == 25) s.decide = 1;
    else if (n >= 26 && n <= 37) begin
        s.tg = 1; s.tx = n <= 29;
    end else if (n >= 38 && n <= 41) s.fire = UP;
    else if (n >= 42 && n <= 57) begin
        s.decide = 1; s.fire = COARSE; s.cells = 8;
    end else if (n >= 58 && n <= 61) s.fire = DOWN;
    else if (n >= 62 && n <= 72) begin
        s.fire = SEARCH;
        s.decide = n == 62 || n == 66 || n >= 68;
        s.cells = n <= 68 ? 8 : n == 69 ? 4 : n == 70 ? 2 : 1;
    end else if (n >= 73 && n <= 76) s.prst = 0;
    else if (n == 77) s.decide = 1;
    else if (n == 78) s.done = 1;
    return s;
endfunction

// Test mode loads the coarse part while vs floats and fires the fine
// part after the reset search, then follows the normal schedule one
// cycle late.
function automatic slot_t test_slot(input int n, input logic [9:0] value);
    slot_t s;
    int    up, steps, part;
    up    = value[5:0] > 32;
    steps = value[9:6] + up;
    part  = up ? 64 - value[5:0] : value[5:0];
    if (n >= 24 && n <= 34) s = normal_slot(n - 8);
    else if (n >= 39) s = normal_slot(n - 1);
    else s = idle_slot();
    if (n == 0) begin
        s.az = 1; s.tg = 1; s.pre_puc = 1; s.pre_fine = 1; s.prst = 0;
    end else if (n == 1 || (n >= 18 && n <= 21)) begin
        s.az = 1; s.tg = 1; s.prst = 0; s.pre_fine = n >= 18 && n <= 20;
    end else if (n >= 2 && n <= 17) begin
        s.fire = (n - 2) < steps ? LOAD : NONE; s.cells = 8;
    end else if (n == 22) s.tg = 1;
    else if (n == 34) begin
        s = idle_slot();
        s.pre_puc = 1;
    end else if (n >= 35 && n <= 38) begin
        s.fire = NONE;
        if (part - 8 * (n - 35) > 0) begin
            s.fire = TEST_FINE;
            s.cells = part - 8 * (n - 35) >= 8 ? 8 : part - 8 * (n - 35);
        end
    end
    return s;
endfunction
