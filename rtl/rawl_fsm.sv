`timescale 1ns/1ps

module rawl_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       track,
    input  logic       short_start,
    input  logic [3:0] interval,
    input  logic       upd_ack,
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
    output logic       alarm,
    output logic       upd_req,
    output logic       busy,
    output logic       sat
);

    typedef enum logic [3:0] {
        IDLE,
        WAKE,
        PULL_UP,
        RELEASE,
        PULL_DOWN,
        LATCH,
        REQUEST,
        TRACK_WAKE,
        TRACK_PULL_UP,
        TRACK_RELEASE,
        TRACK_PULL_DOWN,
        TRACK_END
    } state_t;

    localparam logic [5:0] CODE_RESET = 6'b100000;
    localparam logic [5:0] CODE_MAX = 6'b111111;
    localparam logic [5:0] CODE_TOP = 6'd62;
    localparam logic [3:0] INTERVAL_MAX = 4'd9;

    state_t     state;
    logic [1:0] wake_count;
    logic [5:0] bit_mask;
    logic       second_cycle;
    logic       neighbour;
    logic [5:0] search_pu;
    logic [5:0] search_pd;
    logic       range_fault;
    logic       armed;
    logic       start_latched;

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

    // track synchroniser
    logic track_meta;
    logic track_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            {track_sync, track_meta} <= 2'b00;
        else
            {track_sync, track_meta} <= {track_meta, track};

    // tracking clock
    // everything on it runs only while TRACK is high and is held in reset while it is low
    logic track_clock;

    rawl_clock_gate track_gate (.clk(clk), .enable(track_sync), .gated_clock(track_clock));

    // short-start and grant synchronisers
    // both chains reset high: a pin already high is no edge, and a grant is only believed once
    // it has passed the whole chain
    logic short_meta;
    logic short_sync;
    logic short_last;
    logic short_edge;
    logic ack_meta;
    logic ack_sync;

    always_ff @(posedge track_clock or negedge track_sync)
        if (!track_sync) begin
            {short_last, short_sync, short_meta} <= 3'b111;
            {ack_sync, ack_meta} <= 2'b11;
        end else begin
            {short_last, short_sync, short_meta} <= {short_sync, short_meta, short_start};
            {ack_sync, ack_meta} <= {ack_meta, upd_ack};
        end

    assign short_edge = short_sync & ~short_last;

    // grant seen low since UPD_REQ was last high
    // Cleared while UPD_REQ is high, not only when a window starts, because a request withdrawn
    // by TRACK or START leaves the controller's grant up for a while. Set at reset, so that a
    // grant tied high allows one window.
    logic ack_seen_low;
    logic window_start;

    always_ff @(posedge track_clock or negedge reset_n)
        if (!reset_n)
            ack_seen_low <= 1'b1;
        else if (upd_req)
            ack_seen_low <= 1'b0;
        else if (!ack_sync)
            ack_seen_low <= 1'b1;

    // interval counter
    // the low bits run on the tracking clock, the high bits only on their carry, through a gate
    logic [3:0]  count_low;
    logic [14:0] count_high;
    logic [14:0] count_limit;
    logic        count_carry;
    logic        count_clock;
    logic        interval_due;

    always_ff @(posedge track_clock or negedge track_sync)
        if (!track_sync)
            count_low <= '0;
        else if (armed)
            count_low <= count_low + 1'b1;

    assign count_carry = armed && count_low == 4'hf;

    rawl_clock_gate count_gate (.clk(clk), .enable(track_sync && count_carry),
                                .gated_clock(count_clock));

    // 2^(10 + interval) cycles, in units of 16
    logic [3:0] interval_used;

    assign interval_used = (interval > INTERVAL_MAX) ? INTERVAL_MAX : interval;
    assign count_limit = 15'((16'd1 << (4'd6 + interval_used)) - 16'd1);

    always_ff @(posedge count_clock or negedge track_sync)
        if (!track_sync)
            count_high <= '0;
        else
            count_high <= (count_high == count_limit) ? '0 : count_high + 1'b1;

    assign interval_due = count_carry && count_high == count_limit;

    // a request is taken in IDLE only, so one that comes during a calibration or while
    // UPD_REQ waits is merged with it
    logic request_event;

    assign request_event = track_sync && armed && (interval_due || short_edge);

    assign window_start = state == REQUEST && track_sync && !start_edge && upd_req && ack_sync;

    logic in_window;

    assign in_window = state == TRACK_WAKE || state == TRACK_PULL_UP || state == TRACK_RELEASE
                       || state == TRACK_PULL_DOWN;

    // sequence clock
    logic sequence_enable;
    logic gated_clock;

    assign sequence_enable = (state != IDLE) || start_edge || request_event;

    rawl_clock_gate sequence_gate (.clk(clk), .enable(sequence_enable), .gated_clock(gated_clock));

    // comparator decisions
    // cmp is high when the sensed node is above OVDD/2
    logic pulling_up;
    logic pull_up_strong;
    logic pull_down_strong;
    logic too_strong;
    logic [5:0] trial;
    logic [5:0] stepped;
    logic out_of_range;

    assign pulling_up = state == PULL_UP || state == TRACK_PULL_UP;
    assign pull_up_strong = cmp;
    assign pull_down_strong = ~cmp;

    assign too_strong = pulling_up ? pull_up_strong : pull_down_strong;
    assign trial = pulling_up ? search_pu : search_pd;
    assign out_of_range = (trial == '0 && too_strong) || (trial == CODE_MAX && !too_strong);

    // a step ends one below a trial that reads too strong, else on the trial
    assign stepped = too_strong ? trial - 1'b1 : trial;

    function automatic logic [5:0] next_trial(input logic [5:0] code, input logic [5:0] mask,
                                              input logic clear);
        return (clear ? code & ~mask : code) | (mask >> 1);
    endfunction

    function automatic logic saturated(input logic [5:0] pull_up, input logic [5:0] pull_down);
        return pull_up == '0 || pull_up == CODE_TOP || pull_down == '0 || pull_down == CODE_TOP;
    endfunction

    // sequence
    always_ff @(posedge gated_clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            wake_count <= '0;
            bit_mask <= '0;
            second_cycle <= 1'b0;
            neighbour <= 1'b0;
            search_pu <= '0;
            search_pd <= '0;
            range_fault <= 1'b0;
            armed <= 1'b0;
            start_latched <= 1'b0;
            sense_pu <= 1'b0;
            sense_pd <= 1'b0;
            cmp_en <= 1'b0;
            code_pu <= CODE_RESET;
            code_pd <= CODE_RESET;
            done <= 1'b0;
            alarm <= 1'b0;
            upd_req <= 1'b0;
            busy <= 1'b0;
            sat <= 1'b0;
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
                        busy <= 1'b1;
                    end else if (request_event) begin
                        state <= REQUEST;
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
                    busy <= 1'b0;
                    armed <= !range_fault;
                    if (!range_fault) begin
                        code_pu <= search_pu;
                        code_pd <= search_pd;
                        sat <= saturated(search_pu, search_pd);
                    end
                end

                // waiting for the grant
                // UPD_REQ rises once the grant has been seen low since the last window
                REQUEST:
                    if (start_edge) begin
                        state <= WAKE;
                        wake_count <= '0;
                        search_pu <= '0;
                        search_pd <= '0;
                        cmp_en <= 1'b1;
                        done <= 1'b0;
                        alarm <= 1'b0;
                        busy <= 1'b1;
                        upd_req <= 1'b0;
                    end else if (!track_sync) begin
                        state <= IDLE;
                        upd_req <= 1'b0;
                    end else if (window_start) begin
                        state <= TRACK_WAKE;
                        wake_count <= '0;
                        search_pu <= '0;
                        search_pd <= '0;
                        cmp_en <= 1'b1;
                        busy <= 1'b1;
                    end else if (ack_seen_low) begin
                        upd_req <= 1'b1;
                    end

                // short calibration inside the window
                // each code is compared one step up and, if that reads too strong, at the held
                // code, so it moves by at most one step
                TRACK_WAKE: begin
                    wake_count <= wake_count + 1'b1;
                    if (wake_count == 2'd1) begin
                        state <= TRACK_PULL_UP;
                        search_pu <= code_pu + 1'b1;
                        neighbour <= 1'b1;
                        second_cycle <= 1'b0;
                        sense_pu <= 1'b1;
                    end
                end

                TRACK_PULL_UP, TRACK_PULL_DOWN: begin
                    second_cycle <= !second_cycle;

                    if (second_cycle && neighbour && too_strong) begin
                        neighbour <= 1'b0;
                        if (state == TRACK_PULL_UP)
                            search_pu <= stepped;
                        else
                            search_pd <= stepped;
                    end

                    if (second_cycle && !(neighbour && too_strong)) begin
                        if (state == TRACK_PULL_UP)
                            search_pu <= stepped;
                        else
                            search_pd <= stepped;
                        sense_pu <= 1'b0;
                        sense_pd <= 1'b0;
                        range_fault <= out_of_range;
                        if (state == TRACK_PULL_UP && !out_of_range) begin
                            state <= TRACK_RELEASE;
                        end else begin
                            state <= TRACK_END;
                            cmp_en <= 1'b0;
                        end
                    end
                end

                TRACK_RELEASE: begin
                    state <= TRACK_PULL_DOWN;
                    search_pd <= code_pd + 1'b1;
                    neighbour <= 1'b1;
                    second_cycle <= 1'b0;
                    sense_pd <= 1'b1;
                end

                // both codes change and the window ends on this edge
                TRACK_END: begin
                    upd_req <= 1'b0;
                    alarm <= range_fault;
                    if (!range_fault) begin
                        code_pu <= search_pu;
                        code_pd <= search_pd;
                        sat <= saturated(search_pu, search_pd);
                    end
                    if (start_latched || start_edge) begin
                        state <= WAKE;
                        wake_count <= '0;
                        search_pu <= '0;
                        search_pd <= '0;
                        cmp_en <= 1'b1;
                        done <= 1'b0;
                        alarm <= 1'b0;
                        start_latched <= 1'b0;
                    end else begin
                        state <= IDLE;
                        busy <= 1'b0;
                    end
                end

                default:
                    state <= IDLE;
            endcase

            // a START edge during a window runs a full calibration once the window ends
            if (start_edge && in_window) begin
                done <= 1'b0;
                start_latched <= 1'b1;
            end
        end

    // replica enables
    // search registers are cleared at the start edge to keep opposing transitions off these gates
    assign pua_on = {sense_pu, search_pu & {6{sense_pu}}};
    assign pub_on = {sense_pd, search_pu & {6{sense_pd}}};
    assign pdn_on = {sense_pd, search_pd & {6{sense_pd}}};

endmodule
