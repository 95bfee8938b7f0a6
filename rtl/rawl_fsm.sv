`timescale 1ns/1ps

module rawl_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [6:0] pua_on,
    output logic [6:0] pub_on,
    output logic [6:0] pdn_on,
    output logic       sense_pu,
    output logic       sense_pd,
    output logic       cmp_en,
    output logic [5:0] code_pu,
    output logic [5:0] code_pd,
    output logic       done,
    output logic       alarm
);

    typedef enum logic [2:0] {
        IDLE,
        WAKE,
        PULL_UP,
        RELEASE,
        PULL_DOWN,
        LATCH
    } state_t;

    localparam logic [5:0] CODE_RESET = 6'b100000;
    localparam logic [5:0] CODE_MAX = 6'b111111;

    state_t     state;
    logic [1:0] wake_count;
    logic [5:0] bit_mask;
    logic       second_cycle;
    logic [5:0] search_pu;
    logic [5:0] search_pd;
    logic       range_fault;

    // reset release
    logic reset_meta;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            {reset_n, reset_meta} <= 2'b00;
        else
            {reset_n, reset_meta} <= {reset_meta, 1'b1};

    // start synchroniser
    // the chain resets high so that START already high at reset release is not taken as an edge
    logic start_meta;
    logic start_sync;
    logic start_last;
    logic start_edge;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            {start_last, start_sync, start_meta} <= 3'b111;
        else
            {start_last, start_sync, start_meta} <= {start_sync, start_meta, start};

    assign start_edge = start_sync & ~start_last;

    // clock gate
    logic clock_enable;
    logic gated_clock;

    assign clock_enable = (state != IDLE) || start_edge;

`ifdef RAWL_CLOCK_GATE_CELL
    // the layout flow takes the kit's integrated gate, which it times as one cell
    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(clock_enable), .GCLK(gated_clock));
`else
    logic clock_enable_latched;

    always_latch
        if (!clk)
            clock_enable_latched = clock_enable;

    assign gated_clock = clk & clock_enable_latched;
`endif

    // comparator decisions
    // cmp is high when the sensed node is above OVDD/2
    logic pull_up_strong;
    logic pull_down_strong;
    logic too_strong;
    logic [5:0] trial;
    logic out_of_range;

    assign pull_up_strong = cmp;
    assign pull_down_strong = ~cmp;

    assign too_strong = (state == PULL_UP) ? pull_up_strong : pull_down_strong;
    assign trial = (state == PULL_UP) ? search_pu : search_pd;
    assign out_of_range = (trial == '0 && too_strong) || (trial == CODE_MAX && !too_strong);

    function automatic logic [5:0] next_trial(input logic [5:0] code, input logic [5:0] mask,
                                              input logic clear);
        return (clear ? code & ~mask : code) | (mask >> 1);
    endfunction

    // sequence
    always_ff @(posedge gated_clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            wake_count <= '0;
            bit_mask <= '0;
            second_cycle <= 1'b0;
            search_pu <= '0;
            search_pd <= '0;
            range_fault <= 1'b0;
            sense_pu <= 1'b0;
            sense_pd <= 1'b0;
            cmp_en <= 1'b0;
            code_pu <= CODE_RESET;
            code_pd <= CODE_RESET;
            done <= 1'b0;
            alarm <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start_edge) begin
                        state <= WAKE;
                        wake_count <= '0;
                        search_pu <= '0;
                        search_pd <= '0;
                        cmp_en <= 1'b1;
                        done <= 1'b0;
                        alarm <= 1'b0;
                    end

                WAKE: begin
                    wake_count <= wake_count + 1'b1;
                    if (wake_count == 2'd3) begin
                        state <= PULL_UP;
                        search_pu <= CODE_RESET;
                        bit_mask <= CODE_RESET;
                        second_cycle <= 1'b0;
                        sense_pu <= 1'b1;
                    end
                end

                PULL_UP, PULL_DOWN: begin
                    second_cycle <= !second_cycle;

                    // the final comparison runs with bit_mask empty
                    if (second_cycle && bit_mask != '0) begin
                        bit_mask <= bit_mask >> 1;
                        if (state == PULL_UP)
                            search_pu <= next_trial(search_pu, bit_mask, too_strong);
                        else
                            search_pd <= next_trial(search_pd, bit_mask, too_strong);
                    end

                    if (second_cycle && bit_mask == '0) begin
                        sense_pu <= 1'b0;
                        sense_pd <= 1'b0;
                        range_fault <= out_of_range;
                        if (state == PULL_UP && !out_of_range) begin
                            state <= RELEASE;
                        end else begin
                            state <= LATCH;
                            cmp_en <= 1'b0;
                        end
                    end
                end

                RELEASE: begin
                    state <= PULL_DOWN;
                    search_pd <= CODE_RESET;
                    bit_mask <= CODE_RESET;
                    second_cycle <= 1'b0;
                    sense_pd <= 1'b1;
                end

                LATCH: begin
                    state <= IDLE;
                    done <= 1'b1;
                    alarm <= range_fault;
                    if (!range_fault) begin
                        code_pu <= search_pu;
                        code_pd <= search_pd;
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end

    // replica enables
    // search registers are cleared at the start edge to keep opposing transitions off these gates
    assign pua_on = {sense_pu, search_pu & {6{sense_pu}}};
    assign pub_on = {sense_pd, search_pu & {6{sense_pd}}};
    assign pdn_on = {sense_pd, search_pd & {6{sense_pd}}};

endmodule
