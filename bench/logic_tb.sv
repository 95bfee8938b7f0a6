`timescale 1ns/1ps

module logic_tb;

`include "bench/harness.svh"

    localparam int CYCLES_IN_RANGE = 37;
    localparam int CYCLES_PULL_UP_ALARM = 22;
    localparam int WINDOW_LIMIT = 16;
    localparam int SWEEP_POINTS = 21;
    localparam int MESSAGE_LIMIT = 60;
    localparam real NOMINAL_OHM = 240.0;
    localparam real OPEN_OHM = 1.0e9;
    localparam real SHORT_OHM = 1.0;
    localparam int CODE_TOP = 62;
    localparam logic [5:0] CODE_RESET = 6'b100000;
    localparam logic [40:0] RESET_OUTPUTS = {5'b00000, CODE_RESET, CODE_RESET, 24'd0};
    localparam logic [40:0] SAT_BIT = 41'd1 << 40;
    localparam logic [40:0] DONE_BIT = 41'd1 << 36;
    localparam logic [40:0] PUA_LEGS = 41'h3f;
    localparam logic [40:0] PDN_LEGS = 41'h3f << 14;

    string corner = "tt";
    int failures = 0;
    int runs = 0;

    function automatic void fail(input string message);
        failures++;
        if (failures <= MESSAGE_LIMIT)
            $display("fail: %s: %s (at %0t)", corner, message, $realtime);
        else if (failures == MESSAGE_LIMIT + 1)
            $display("fail: %s: further failures are counted only", corner);
    endfunction

    // the d_cosim wrapper runs its own copy of the state machine on the same inputs
    logic [40:0] outputs;
    logic [40:0] cosim_outputs;

    assign outputs = {sat, busy, upd_req, alarm, done, code_pd, code_pu, cmp_en, sense_pd, sense_pu,
                      pdn_on, pub_on, pua_on};

    rawl_cosim cosim (
        .din       ({interval, upd_ack, short_start, track, cmp, start, rst_n, clk}),
        .dout_high (cosim_outputs[40:32]),
        .dout_low  (cosim_outputs[31:0])
    );

    function automatic logic [40:0] output_word(input logic busy_level, input logic request,
                                                input logic alarm_level, input logic done_level,
                                                input logic [5:0] pd, input logic [5:0] pu,
                                                input logic enable, input logic select_pd,
                                                input logic select_pu, input logic [5:0] c_legs,
                                                input logic [5:0] b_legs, input logic [5:0] a_legs);
        return {1'b0, busy_level, request, alarm_level, done_level, pd, pu, enable, select_pd, select_pu,
                select_pd, c_legs & {6{select_pd}}, select_pd, b_legs & {6{select_pd}},
                select_pu, a_legs & {6{select_pu}}};
    endfunction

    function automatic string describe(input logic [40:0] word);
        return $sformatf("sat %b busy %b upd_req %b alarm %b done %b codes %0d %0d cmp_en %b sense %b%b A %b B %b C %b",
                         word[40], word[39], word[38], word[37], word[36], word[29:24], word[35:30],
                         word[23], word[21], word[22], word[6:0], word[13:7], word[20:14]);
    endfunction

    // an expectation with its unchecked bits taken from the outputs, for messages
    function automatic logic [40:0] unmasked(input logic [40:0] expected, input logic [40:0] mask);
        return (expected & mask) | (outputs & ~mask);
    endfunction

    function automatic int distance(input logic [5:0] first, input logic [5:0] second);
        return first > second ? first - second : second - first;
    endfunction

    function automatic logic saturated(input logic [5:0] pu, input logic [5:0] pd);
        return pu == 0 || pu == CODE_TOP || pd == 0 || pd == CODE_TOP;
    endfunction

    // the 480 ohm paths, at every change of their gates
    // an unknown gate counts as on, once the first reset has been applied
    bit reset_applied = 1'b0;

    always @(pua_on[6] or pub_on[6] or pdn_on[6])
        if (reset_applied && pua_on[6] !== 1'b0 && (pub_on[6] !== 1'b0 || pdn_on[6] !== 1'b0))
            fail($sformatf("replica A and the B-C path on together (pua_on %b, pub_on %b, pdn_on %b)",
                           pua_on, pub_on, pdn_on));

    // unsettled strobes
    // a strobe less than one period after a replica gate changed is made to read the wrong way, so a
    // decision taken on the first strobe of a trial spoils the code. The offset is moved for the
    // 2 ns around that strobe only.
    realtime gates_changed = -1.0e9;

    always @(pua_on or pub_on or pdn_on or sense_pu or sense_pd)
        gates_changed = $realtime;

    always @(posedge clk) begin
        real offset_kept;
        real margin;

        #(PERIOD / 2 - 1ns);
        if (cmp_en === 1'b1 && model.analog.loaded && $realtime + 1ns - gates_changed < PERIOD) begin
            offset_kept = model.analog.vos;
            margin = model.analog.vsen - model.analog.ovdd / 2.0;
            model.analog.vos = (model.analog.vsen > model.analog.threshold()) ? margin + 0.1 : margin - 0.1;
            #2ns;
            model.analog.vos = offset_kept;
        end
    end

    // code changes
    // every time step in which a code bit moves is counted, and each clock cycle may hold at most
    // one, which must be the rising edge that raises DONE or the one that ends a window
    int       code_steps = 0;
    realtime  code_step_time = -1.0;
    realtime  clock_rise_time = -1.0;
    int       code_steps_seen = 0;

    always @(code_pu or code_pd)
        if ($realtime != code_step_time) begin
            code_steps++;
            code_step_time = $realtime;
            if (reset_applied && (code_pu === 6'd63 || code_pd === 6'd63))
                fail($sformatf("code 63 (codes %0d and %0d)", code_pu, code_pd));
        end

    // gated clock activity
    int gated_edges = 0;

    always @(posedge model.fsm.gated_clock)
        gated_edges++;

    // expectations from the model's own decisions
    real nfet_main;
    real nfet_unit;
    real nfet_half;

    // full calibration, edge 3 being the one that starts it
    typedef struct packed {
        logic [5:0] kept_pu;
        logic [5:0] kept_pd;
        logic [5:0] pu_trial;
        logic [5:0] pd_trial;
        logic [5:0] new_pu;
        logic [5:0] new_pd;
        logic       alarm;
        logic       skipped;
        logic [5:0] done_edge;
    } full_plan_t;

    function automatic full_plan_t plan_full(input logic [5:0] kept_pu, input logic [5:0] kept_pd);
        full_plan_t plan;
        int pu_last;
        int pd_last;

        pu_last = pull_up_search();
        plan.kept_pu = kept_pu;
        plan.kept_pd = kept_pd;
        plan.skipped = pu_last < 0 || pu_last > CODE_TOP;
        plan.pu_trial = pu_last < 0 ? 6'd0 : 6'(pu_last);
        plan.pd_trial = '0;
        plan.alarm = plan.skipped;
        pd_last = 0;
        if (!plan.skipped) begin
            pd_last = pull_down_search(pu_last);
            plan.pd_trial = pd_last < 0 ? 6'd0 : 6'(pd_last);
            plan.alarm = pd_last < 0 || pd_last > CODE_TOP;
        end
        plan.new_pu = plan.alarm ? kept_pu : 6'(pu_last);
        plan.new_pd = plan.alarm ? kept_pd : 6'(pd_last);
        plan.done_edge = plan.skipped ? 6'(CYCLES_PULL_UP_ALARM) : 6'(CYCLES_IN_RANGE);
        return plan;
    endfunction

    // short calibration, edge 3 being the one that starts the window
    typedef struct packed {
        logic [5:0] held_pu;
        logic [5:0] held_pd;
        logic [5:0] formed_pu;
        logic [5:0] new_pu;
        logic [5:0] new_pd;
        logic       alarm;
        logic       pu_alarm;
        logic       pu_second;
        logic       pd_second;
        logic [4:0] pu_end;
        logic [4:0] pd_end;
        logic [4:0] last_decision;
        logic [4:0] end_edge;
    } window_plan_t;

    // one code, compared one step up and, when that reads too strong, at the held code
    function automatic int step_code(input int held, input bit strong_above, input bit strong_held);
        if (!strong_above)
            return held + 1;
        return strong_held ? held - 1 : held;
    endfunction

    function automatic window_plan_t plan_window(input logic [5:0] held_pu, input logic [5:0] held_pd);
        window_plan_t plan;
        int pu;
        int pd;

        plan.held_pu = held_pu;
        plan.held_pd = held_pd;
        plan.pu_second = model.analog.pull_up_too_strong(held_pu + 1);
        pu = step_code(held_pu, plan.pu_second, model.analog.pull_up_too_strong(held_pu));
        plan.pu_alarm = pu < 0 || pu > CODE_TOP;
        plan.formed_pu = 6'(pu);
        plan.pu_end = 5'(7 + 2 * plan.pu_second);
        plan.pd_second = 1'b0;
        plan.pd_end = plan.pu_end;
        plan.alarm = plan.pu_alarm;
        pd = held_pd;
        if (!plan.pu_alarm) begin
            plan.pd_second = model.analog.pull_down_too_strong(pu, held_pd + 1);
            pd = step_code(held_pd, plan.pd_second, model.analog.pull_down_too_strong(pu, held_pd));
            plan.alarm = pd < 0 || pd > CODE_TOP;
            plan.pd_end = 5'(plan.pu_end + 3 + 2 * plan.pd_second);
        end
        plan.last_decision = plan.pu_alarm ? plan.pu_end : plan.pd_end;
        plan.end_edge = plan.last_decision + 5'd1;
        plan.new_pu = plan.alarm ? held_pu : 6'(pu);
        plan.new_pd = plan.alarm ? held_pd : 6'(pd);
        return plan;
    endfunction

    // references and parameters that put a search on a chosen code
    // each aims at the middle of the code's step and is checked against the model's own decisions
    function automatic real threshold_ratio();
        return model.analog.threshold() / model.analog.ovdd;
    endfunction

    task automatic aim_pull_up(input int code);
        real ratio;
        real conductance;

        ratio = threshold_ratio();
        conductance = model.analog.through_wire(model.analog.gm_p + (code + 0.5) * model.analog.gu_p,
                                                model.analog.r_wire_a);
        model.analog.set_reference(ratio / ((1.0 - ratio) * conductance));
        if (pull_up_search() != code)
            fail($sformatf("bench: the reference for pull-up code %0d gives %0d", code, pull_up_search()));
    endtask

    task automatic scale_pull_down(input real scale);
        model.analog.gm_n = scale * nfet_main;
        model.analog.gu_n = scale * nfet_unit;
        model.analog.gh_n = scale * nfet_half;
    endtask

    // the nfet is scaled as a whole until C against B at code_b settles on code
    task automatic aim_pull_down(input int code, input int code_b);
        real ratio;
        real target;
        real conductance;

        ratio = threshold_ratio();
        target = model.analog.through_wire(model.analog.pull_up_conductance({1'b1, 6'(code_b)}, 1'b1),
                                           model.analog.r_wire_b) * (1.0 - ratio) / ratio;
        conductance = target / (1.0 - target * model.analog.r_wire_c);
        scale_pull_down(conductance / (nfet_main + (code + 0.5) * nfet_unit));
        if (pull_down_search(code_b) != code)
            fail($sformatf("bench: the pull-down scale for code %0d against B at %0d gives %0d", code,
                           code_b, pull_down_search(code_b)));
    endtask

    // edges and their times; edge n rises at PERIOD/2 + (n - 1) PERIOD
    int edge_count = 0;

    function automatic realtime edge_time(input int number);
        return PERIOD / 2 + (number - 1) * PERIOD;
    endfunction

    task automatic before_edge_number(input int number);
        if (edge_time(number) - INPUT_LEAD < $realtime) begin
            fail($sformatf("bench: edge %0d has passed", number));
            return;
        end
        #(edge_time(number) - INPUT_LEAD - $realtime);
    endtask

    // returns 2 ns after edge number, once the checks of that edge are done, or at once later in
    // the first half of its cycle
    task automatic after_edge_number(input int number);
        if (edge_time(number) + PERIOD / 2 < $realtime) begin
            fail($sformatf("bench: edge %0d has passed", number));
            return;
        end
        if (edge_time(number) + 2ns > $realtime)
            #(edge_time(number) + 2ns - $realtime);
    endtask

    // handshake history
    int      windows_since_reset = 0;
    realtime first_ack_rise = -1.0;
    realtime last_start_rise = -1.0e9;
    int      ack_low_first = -1;
    bit      ack_low_now = 1'b0;
    bit      ack_low_before = 1'b0;
    int      grant_edges = 0;
    int      request_edges[$];
    int      request_fall_edge = -1;
    int      done_fall_edge = -1;
    int      window_start_edge = -1;

    always @(posedge upd_ack)
        if (first_ack_rise < 0)
            first_ack_rise = $realtime;

    always @(posedge start)
        last_start_rise = $realtime;

    // a START edge reaches the state machine on the edge just passed
    function automatic bit start_taken();
        realtime since;
        since = $realtime - 1ns - last_start_rise;
        return since > 2 * PERIOD && since < 3 * PERIOD;
    endfunction

    // values just before each rising edge
    logic       prior_busy;
    logic       prior_request;
    logic       prior_done;
    logic       prior_alarm;
    logic       prior_ack;
    logic [5:0] prior_pu;
    logic [5:0] prior_pd;
    bit         reset_in_cycle = 1'b0;
    bit         checks_paused = 1'b0;

    // calibrations under way; the edge that starts one is its edge 3
    int           window_edge = 0;
    int           full_edge = 0;
    window_plan_t window;
    full_plan_t   full;
    logic         window_alarm;
    bit           window_start_latched;
    bit           window_broken;
    bit           full_broken;
    int           windows_done = 0;
    int           fulls_done = 0;
    int           stale_windows = 0;

    task automatic forget_history();
        window_edge = 0;
        full_edge = 0;
        windows_since_reset = 0;
        first_ack_rise = -1.0;
        ack_low_first = -1;
        grant_edges = 0;
    endtask

    always @(negedge rst_n) begin
        reset_in_cycle = 1'b1;
        reset_applied = 1'b1;
        forget_history();
    end

    always @(posedge clk) begin
        clock_rise_time = $realtime;
        edge_count++;
        prior_busy = busy;
        prior_request = upd_req;
        prior_done = done;
        prior_alarm = alarm;
        prior_ack = upd_ack;
        prior_pu = code_pu;
        prior_pd = code_pd;
        #1ns;
        if (reset_applied && rst_n === 1'b1 && !reset_in_cycle) begin
            if (checks_paused)
                handshake_checks();
            else
                edge_checks();
        end
        code_steps_seen = code_steps;
        reset_in_cycle = rst_n !== 1'b1;
    end

    task automatic edge_checks();
        bit ended;

        // outputs
        if ($isunknown(outputs))
            fail($sformatf("unknown output: %s", describe(outputs)));
        if (cosim_outputs !== outputs)
            fail($sformatf("rawl_cosim gives %h, rawl_fsm %h", cosim_outputs, outputs));
        if (pua_on[6] !== sense_pu || pub_on[6] !== sense_pd || pdn_on[6] !== sense_pd)
            fail($sformatf("main devices do not follow the sense selects: %s", describe(outputs)));
        if ((!pua_on[6] && pua_on[5:0] != 0) || (!pub_on[6] && pub_on[5:0] != 0)
                || (!pdn_on[6] && pdn_on[5:0] != 0))
            fail($sformatf("legs on with their main device off: %s", describe(outputs)));
        if ((sense_pu || sense_pd) && !cmp_en)
            fail("replica on with the comparator asleep");
        if ((cmp_en || sense_pu || sense_pd) && !busy)
            fail($sformatf("comparator or replica on with BUSY low: %s", describe(outputs)));
        if (sat !== saturated(code_pu, code_pd))
            fail($sformatf("SAT %b with codes %0d and %0d", sat, code_pu, code_pd));

        // code changes
        if (code_steps != code_steps_seen) begin
            if (code_steps - code_steps_seen > 1)
                fail($sformatf("codes moved %0d times in one clock cycle", code_steps - code_steps_seen));
            else if (code_step_time != clock_rise_time)
                fail($sformatf("codes moved at %0t, off the rising clock edge", code_step_time));
            else if (!(prior_done === 1'b0 && done === 1'b1) && !(prior_request === 1'b1 && upd_req === 1'b0))
                fail($sformatf("codes moved from %0d %0d to %0d %0d on an edge that neither raised DONE nor dropped UPD_REQ",
                               prior_pu, prior_pd, code_pu, code_pd));
            else if (!(prior_done === 1'b0 && done === 1'b1)
                     && (distance(code_pu, prior_pu) > 1 || distance(code_pd, prior_pd) > 1))
                fail($sformatf("a window moved the codes from %0d %0d to %0d %0d", prior_pu, prior_pd,
                               code_pu, code_pd));
        end

        handshake_checks();

        ended = monitor_calibrations();
        if (window_edge == 0 && full_edge == 0 && !ended) begin
            if (busy !== 1'b0)
                fail("BUSY high outside any calibration");
            if (done !== prior_done || alarm !== prior_alarm)
                fail($sformatf("DONE %b to %b, ALARM %b to %b outside any calibration", prior_done, done,
                               prior_alarm, alarm));
        end
        if (prior_done === 1'b1 && done === 1'b0)
            done_fall_edge = edge_count;
    endtask

    task automatic handshake_checks();
        ack_low_before = ack_low_now;
        ack_low_now = prior_ack === 1'b0;
        if (ack_low_now && ack_low_first < 0)
            ack_low_first = edge_count;

        if (prior_request === 1'b1 && prior_ack === 1'b1)
            grant_edges++;
        else
            grant_edges = 0;
        if (grant_edges == WINDOW_LIMIT && upd_req === 1'b1)
            fail($sformatf("UPD_REQ still high %0d edges after the grant reached it", WINDOW_LIMIT));

        if (prior_request === 1'b0 && upd_req === 1'b1) begin
            request_edges.push_back(edge_count);
            if (windows_since_reset > 0 && !(ack_low_first >= 0 && ack_low_first <= edge_count - 3))
                fail("UPD_REQ rose before UPD_ACK was seen low after the last window");
        end
        if (prior_request === 1'b1 && upd_req === 1'b0) begin
            request_fall_edge = edge_count;
            first_ack_rise = -1.0;
        end
    endtask

    // returns 1 when a calibration ended on this edge
    function automatic bit monitor_calibrations();
        bit full_begins;
        bit ended;

        full_begins = 1'b0;
        ended = 1'b0;
        if (window_edge > 0) begin
            window_edge++;
            if (start_taken())
                window_start_latched = 1'b1;
            if (upd_req !== 1'b1) begin
                full_begins = window_end();
                ended = 1'b1;
            end else if (window_edge > WINDOW_LIMIT + 2) begin
                fail($sformatf("window still open at edge %0d", window_edge));
                window_edge = 0;
                ended = 1'b1;
            end else begin
                window_check();
            end
        end else if (prior_busy === 1'b0 && busy === 1'b1 && prior_request === 1'b1 && upd_req === 1'b1) begin
            window_begin();
        end

        if (full_edge > 0) begin
            full_edge++;
            if (full_check())
                ended = 1'b1;
        end else if (full_begins || (prior_busy === 1'b0 && busy === 1'b1 && upd_req !== 1'b1)) begin
            if (!full_begins && !start_taken())
                fail("a full calibration began without a START edge");
            full = plan_full(code_pu, code_pd);
            full_edge = 3;
            full_broken = 1'b0;
            void'(full_check());
        end
        return ended;
    endfunction

    function automatic void window_begin();
        window_edge = 3;
        window_broken = 1'b0;
        window_start_edge = edge_count;
        window_alarm = prior_alarm;
        window_start_latched = 1'b0;
        if (start_taken())
            fail("a window began on the edge that took a START edge");

        // a window needs an UPD_ACK rise since UPD_REQ last fell, sampled two edges back, except
        // for the first window after reset
        if (windows_since_reset > 0 && !(first_ack_rise >= 0.0
                                         && first_ack_rise <= $realtime - 1ns - 2 * PERIOD)) begin
            fail("window started on a stale grant");
            stale_windows++;
        end
        windows_since_reset++;
        ack_low_first = ack_low_before ? edge_count - 1 : ack_low_now ? edge_count : -1;

        if (prior_pu > CODE_TOP || prior_pd > CODE_TOP) begin
            fail($sformatf("window from codes %0d and %0d", prior_pu, prior_pd));
            window_broken = 1'b1;
        end
        window = plan_window(prior_pu, prior_pd);
        window_check();
    endfunction

    function automatic void window_check();
        logic [40:0] expected;
        logic [40:0] mask;
        int k;
        bit select_pu;
        bit select_pd;

        k = window_edge;
        if (window_broken)
            return;
        if (k >= window.end_edge) begin
            fail($sformatf("window from codes %0d %0d still open at edge %0d, expected to end at %0d",
                           window.held_pu, window.held_pd, k, window.end_edge));
            window_broken = 1'b1;
            return;
        end
        select_pu = k >= 5 && k < window.pu_end;
        select_pd = !window.pu_alarm && k > window.pu_end && k < window.pd_end;
        expected = output_word(1'b1, 1'b1, window_alarm, 1'b0, window.held_pd, window.held_pu,
                               k < window.last_decision, select_pd, select_pu,
                               k < window.pu_end + 3 ? window.held_pd + 6'd1 : window.held_pd,
                               window.formed_pu, k < 7 ? window.held_pu + 6'd1 : window.held_pu);
        mask = ~(SAT_BIT | DONE_BIT);
        if ((outputs & mask) !== (expected & mask)) begin
            fail($sformatf("window from codes %0d %0d, edge %0d: %s, expected %s", window.held_pu,
                           window.held_pd, k, describe(outputs), describe(unmasked(expected, mask))));
            window_broken = 1'b1;
        end
        if (done !== prior_done && !(prior_done === 1'b1 && done === 1'b0 && start_taken()))
            fail($sformatf("DONE %b to %b in a window without a START edge", prior_done, done));
    endfunction

    // returns 1 when a full calibration begins on the same edge
    function automatic bit window_end();
        logic [40:0] expected;
        bit          full_begins;

        full_begins = busy === 1'b1;
        if (!window_broken && window_edge != window.end_edge)
            fail($sformatf("window from codes %0d %0d ended at edge %0d, expected %0d", window.held_pu,
                           window.held_pd, window_edge, window.end_edge));
        if (full_begins != (window_start_latched || start_taken()))
            fail($sformatf("window ended with BUSY %b after %s START edge", busy,
                           window_start_latched || start_taken() ? "a" : "no"));
        if (full_begins)
            expected = output_word(1'b1, 1'b0, 1'b0, 1'b0, window.new_pd, window.new_pu, 1'b1, 1'b0, 1'b0,
                                   '0, '0, '0);
        else
            expected = output_word(1'b0, 1'b0, window.alarm, prior_done, window.new_pd, window.new_pu,
                                   1'b0, 1'b0, 1'b0, '0, '0, '0);
        if ((outputs & ~SAT_BIT) !== (expected & ~SAT_BIT))
            fail($sformatf("window from codes %0d %0d, end: %s, expected %s", window.held_pu,
                           window.held_pd, describe(outputs), describe(unmasked(expected, ~SAT_BIT))));
        windows_done++;
        window_edge = 0;
        return full_begins;
    endfunction

    // returns 1 on the edge that ends the run
    function automatic bit full_check();
        logic [40:0] expected;
        logic [40:0] mask;
        int k;
        int last_decision;
        bit select_pu;
        bit select_pd;

        k = full_edge;
        if (k >= full.done_edge) begin
            expected = output_word(1'b0, 1'b0, full.alarm, 1'b1, full.new_pd, full.new_pu, 1'b0, 1'b0, 1'b0,
                                   '0, '0, '0);
            if ((outputs & ~SAT_BIT) !== (expected & ~SAT_BIT))
                fail($sformatf("full calibration, edge %0d: %s, expected %s", k, describe(outputs),
                               describe(unmasked(expected, ~SAT_BIT))));
            fulls_done++;
            full_edge = 0;
            return 1'b1;
        end
        if (full_broken)
            return 1'b0;

        last_decision = full.skipped ? CYCLES_PULL_UP_ALARM - 1 : CYCLES_IN_RANGE - 1;
        select_pu = k >= 7 && k < 21;
        select_pd = !full.skipped && k >= 22 && k < 36;
        expected = output_word(1'b1, 1'b0, 1'b0, 1'b0, full.kept_pd, full.kept_pu, k < last_decision,
                               select_pd, select_pu, full.pd_trial, full.pu_trial, full.pu_trial);
        mask = ~SAT_BIT;
        if (k < 19)
            mask &= ~PUA_LEGS;
        if (k < 34)
            mask &= ~PDN_LEGS;
        if ((outputs & mask) !== (expected & mask)) begin
            fail($sformatf("full calibration, edge %0d: %s, expected %s", k, describe(outputs),
                           describe(unmasked(expected, mask))));
            full_broken = 1'b1;
        end
        return 1'b0;
    endfunction

    // checks between runs
    task automatic check_word(input string label, input logic [40:0] expected);
        if (outputs !== expected)
            fail($sformatf("%s: %s, expected %s", label, describe(outputs), describe(expected)));
    endtask

    task automatic check_reset(input string label);
        check_word(label, RESET_OUTPUTS);
        if (cosim_outputs !== RESET_OUTPUTS)
            fail($sformatf("%s: rawl_cosim gives %h", label, cosim_outputs));
    endtask

    task automatic reset_model(input int cycles);
        reset_applied = 1'b1;
        fork
            reset_macro(cycles);
            begin
                @(negedge clk);
                #1ns;
                check_reset("reset asserted");
            end
        join
        check_reset("reset released");
    endtask

    // one full calibration from START
    task automatic calibrate(input real ohm, input string name, input int release_at = 4,
                             input int pulse_at = 0, input int quiet_cycles = 6);
        full_plan_t  plan;
        int          edges;
        int          fulls_before;
        int          gated_before;
        logic [40:0] rest;
        string       label;

        runs++;
        label = $sformatf("%s at %0.6g ohm", name, ohm);
        model.analog.set_reference(ohm);
        plan = plan_full(code_pu, code_pd);
        fulls_before = fulls_done;

        full_calibration(edges, release_at, pulse_at);
        #1ns;
        if (edges == 0) begin
            fail($sformatf("%s: no DONE within %0d edges", label, FULL_LIMIT));
            return;
        end
        if (edges != plan.done_edge)
            fail($sformatf("%s: DONE at edge %0d, expected %0d", label, edges, plan.done_edge));
        if (alarm !== plan.alarm)
            fail($sformatf("%s: alarm %b, expected %b", label, alarm, plan.alarm));
        if (code_pu !== plan.new_pu || code_pd !== plan.new_pd)
            fail($sformatf("%s: codes %0d and %0d, expected %0d and %0d", label, code_pu, code_pd,
                           plan.new_pu, plan.new_pd));
        if (fulls_done != fulls_before + 1)
            fail($sformatf("%s: %0d full calibrations seen, expected 1", label, fulls_done - fulls_before));
        $display("run %s: done at edge %0d, code_pu %0d, code_pd %0d, alarm %b", label, edges,
                 code_pu, code_pd, alarm);

        // no activity after DONE
        rest = outputs;
        gated_before = gated_edges;
        repeat (quiet_cycles) begin
            @(posedge clk);
            #1ns;
            check_word({label, ", after DONE"}, rest);
        end
        if (gated_edges != gated_before)
            fail($sformatf("%s: %0d gated clock edges after DONE", label, gated_edges - gated_before));
    endtask

    // a full calibration that lands on chosen codes
    task automatic place(input int pu, input int pd);
        aim_pull_up(pu);
        aim_pull_down(pd, pu);
        calibrate(model.analog.r_zq, $sformatf("placed on %0d %0d", pu, pd), .quiet_cycles(2));
        if (code_pu != pu || code_pd != pd || alarm !== 1'b0)
            fail($sformatf("bench: placing on %0d %0d gave %0d %0d", pu, pd, code_pu, code_pd));
    endtask

    task automatic reference_runs();
        calibrate(NOMINAL_OHM, "nominal");
        for (int step = 0; step < SWEEP_POINTS; step++)
            calibrate(NOMINAL_OHM * (0.90 + 0.01 * step), "sweep");
        calibrate(OPEN_OHM, "open");
        calibrate(SHORT_OHM, "shorted");
    endtask

    task automatic full_cases();
        logic [5:0] good_pu;
        logic [5:0] good_pd;

        // good codes kept through ALARM
        calibrate(0.90 * NOMINAL_OHM, "good");
        good_pu = code_pu;
        good_pd = code_pd;
        if (good_pu == CODE_RESET || good_pd == CODE_RESET)
            fail("the good run ended at the reset code, so kept codes are not told from reset ones");
        calibrate(OPEN_OHM, "open after good");
        calibrate(SHORT_OHM, "shorted after good");
        if (code_pu !== good_pu || code_pd !== good_pd)
            fail($sformatf("codes %0d %0d after ALARM, good ones were %0d %0d", code_pu, code_pd,
                           good_pu, good_pd));

        // START held high after DONE starts nothing
        calibrate(NOMINAL_OHM, "start held", .release_at(0), .quiet_cycles(60));
        if (start !== 1'b1)
            fail("start fell during the held case");

        // a second START edge after DONE is a new run
        start = 1'b0;
        repeat (3) @(posedge clk);
        calibrate(1.08 * NOMINAL_OHM, "second edge");
        calibrate(0.94 * NOMINAL_OHM, "third edge");

        // a START edge during a run is ignored
        calibrate(1.03 * NOMINAL_OHM, "start pulse at edge 12", .pulse_at(12), .quiet_cycles(50));
        calibrate(0.97 * NOMINAL_OHM, "start pulse at edge 30", .pulse_at(30), .quiet_cycles(50));

        // reset during a run
        model.analog.set_reference(1.05 * NOMINAL_OHM);
        before_edge();
        start = 1'b1;
        repeat (4) @(posedge clk);
        start = 1'b0;
        repeat (12) @(posedge clk);
        #30ns rst_n = 1'b0;
        #1ns;
        check_reset("reset during a run");
        if (cmp !== 1'b0)
            fail("comparator output high after reset during a run");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1ns;
        check_reset("released after reset during a run");
        calibrate(OPEN_OHM, "open after reset during a run");
        calibrate(1.05 * NOMINAL_OHM, "after reset during a run");

        // START high at reset release is no edge
        start = 1'b1;
        reset_model(2);
        repeat (40) begin
            @(posedge clk);
            #1ns;
            check_reset("start high at reset release");
        end
        start = 1'b0;
        repeat (2) @(posedge clk);
        calibrate(NOMINAL_OHM, "after start high at reset release");
    endtask

    // every code of each search, as the search's last code not too strong (-1: even code 0 is)
    task automatic every_code();
        for (int code = -1; code < 64; code++) begin
            aim_pull_up(code);
            if (code >= 0 && code <= CODE_TOP)
                aim_pull_down((code * 37 + 5) % 63, code);
            calibrate(model.analog.r_zq, $sformatf("pull-up code %0d", code), .quiet_cycles(1));
        end
        for (int code = -1; code < 64; code++) begin
            aim_pull_up(41);
            aim_pull_down(code, 41);
            calibrate(model.analog.r_zq, $sformatf("pull-down code %0d", code), .quiet_cycles(1));
        end
        scale_pull_down(1.0);
    endtask

    // tracking
    task automatic track_on(input logic [3:0] setting);
        track = 1'b0;
        repeat (3) @(posedge clk);
        interval = setting;
        before_edge();
        track = 1'b1;
        repeat (5) @(posedge clk);
        #1ns;
    endtask

    task automatic track_off();
        track = 1'b0;
        repeat (4) @(posedge clk);
        #1ns;
    endtask

    // one pulse on SHORT_START rising before edge number, high for four edges
    task automatic short_pulse(input int number);
        before_edge_number(number);
        short_start = 1'b1;
        before_edge_number(number + 4);
        short_start = 1'b0;
    endtask

    // waits up to limit edges for UPD_REQ to rise and returns that edge, or -1
    task automatic request_rise(output int found, input int limit = 20);
        int count;
        count = request_edges.size();
        found = -1;
        repeat (limit) begin
            @(posedge clk);
            #2ns;
            if (request_edges.size() > count) begin
                found = request_edges[count];
                return;
            end
        end
    endtask

    // one window through the harness and the host controller
    task automatic window_case(input string label, input int grant = 1);
        window_plan_t plan;
        int edges;
        int windows_before;

        runs++;
        plan = plan_window(code_pu, code_pd);
        grant_latency = grant;
        windows_before = windows_done;
        short_calibration(edges, 60);
        #1ns;
        if (edges != plan.end_edge)
            fail($sformatf("%s: window of %0d edges, expected %0d", label, edges, plan.end_edge));
        if (edges > WINDOW_LIMIT)
            fail($sformatf("%s: window of %0d edges, more than %0d", label, edges, WINDOW_LIMIT));
        if (windows_done != windows_before + 1)
            fail($sformatf("%s: %0d windows seen, expected 1", label, windows_done - windows_before));
        if (code_pu !== plan.new_pu || code_pd !== plan.new_pd || alarm !== plan.alarm)
            fail($sformatf("%s: codes %0d %0d alarm %b, expected %0d %0d %b", label, code_pu, code_pd,
                           alarm, plan.new_pu, plan.new_pd, plan.alarm));
        if (done !== 1'b1)
            fail($sformatf("%s: DONE low after a window", label));
        $display("window %s: held %0d %0d, codes %0d %0d, alarm %b, sat %b, %0d edges, grant after %0d",
                 label, plan.held_pu, plan.held_pd, code_pu, code_pd, alarm, sat, edges, grant);
    endtask

    // a window with the reference and the nfet aimed at chosen codes, and the model's plan checked
    // against the case's own expectation first
    task automatic window_aimed(input string label, input int pu_target, input int pd_target,
                                input int pu_expected, input int pd_expected, input bit alarm_expected,
                                input int grant = 1);
        window_plan_t plan;
        int held;
        int formed;

        held = code_pu;
        formed = pu_target > held ? held + 1 : pu_target < held ? held - 1 : held;
        aim_pull_up(pu_target);
        if (formed >= 0 && formed <= CODE_TOP)
            aim_pull_down(pd_target, formed);
        plan = plan_window(code_pu, code_pd);
        if (plan.new_pu != pu_expected || plan.new_pd != pd_expected || plan.alarm != alarm_expected)
            fail($sformatf("bench: %s plans %0d %0d alarm %b", label, plan.new_pu, plan.new_pd, plan.alarm));
        window_case(label, grant);
    endtask

    // moves of +1, 0 and -1 for each code
    task automatic move_cases();
        window_plan_t plan;
        int held_pu;
        int held_pd;
        int pd_against_held;
        int telling = 0;
        int grant = 0;

        place(30, 30);
        track_on(4'd9);
        for (int pu_step = -1; pu_step <= 1; pu_step++)
            for (int pd_step = -1; pd_step <= 1; pd_step++) begin
                held_pu = code_pu;
                held_pd = code_pd;
                window_aimed($sformatf("moves %0d %0d", pu_step, pd_step), held_pu + pu_step,
                             held_pd + pd_step, held_pu + pu_step, held_pd + pd_step, 1'b0, grant);

                // the pull-down is judged against B at the new pull-up code; count the cases in which
                // B at the held code would have judged otherwise
                pd_against_held = step_code(held_pd, model.analog.pull_down_too_strong(held_pu, held_pd + 1),
                                            model.analog.pull_down_too_strong(held_pu, held_pd));
                if (pu_step != 0 && pd_against_held != held_pd + pd_step)
                    telling++;
                grant = (grant + 1) % 4;
            end
        if (telling == 0)
            fail("bench: no move case tells B at the new pull-up code from B at the held one");
        track_off();
    endtask

    // held codes at and next to the ends of the range
    task automatic end_code_cases();
        track_off();
        place(62, 30);
        track_on(4'd9);
        window_aimed("pull-up 62, 63 not too strong", 63, 30, 62, 30, 1'b1);
        window_aimed("pull-up 62, 63 too strong", 62, 30, 62, 30, 1'b0);
        window_aimed("pull-up 62 to 61", 61, 30, 61, 30, 1'b0);
        window_aimed("pull-up 61 stays", 61, 30, 61, 30, 1'b0, 2);
        window_aimed("pull-up 61 to 62", 62, 30, 62, 30, 1'b0, 3);
        track_off();

        place(0, 30);
        track_on(4'd9);
        window_aimed("pull-up 0, 0 too strong", -1, 30, 0, 30, 1'b1);
        window_aimed("pull-up 0, 0 not too strong", 0, 30, 0, 30, 1'b0, 0);
        window_aimed("pull-up 0 to 1", 1, 30, 1, 30, 1'b0);
        window_aimed("pull-up 1 stays", 1, 30, 1, 30, 1'b0, 2);
        window_aimed("pull-up 1 to 0", 0, 30, 0, 30, 1'b0);
        track_off();

        place(30, 62);
        track_on(4'd9);
        window_aimed("pull-down 62, 63 not too strong", 30, 63, 30, 62, 1'b1);
        window_aimed("pull-down 62, 63 too strong", 30, 62, 30, 62, 1'b0, 3);
        window_aimed("pull-down 62 to 61", 30, 61, 30, 61, 1'b0);
        window_aimed("pull-down 61 stays", 30, 61, 30, 61, 1'b0);
        window_aimed("pull-down 61 to 62", 30, 62, 30, 62, 1'b0, 0);
        track_off();

        place(30, 0);
        track_on(4'd9);
        window_aimed("pull-down 0, 0 too strong", 30, -1, 30, 0, 1'b1);
        window_aimed("pull-down 0, 0 not too strong", 30, 0, 30, 0, 1'b0);
        window_aimed("pull-down 0 to 1", 30, 1, 30, 1, 1'b0, 2);
        window_aimed("pull-down 1 stays", 30, 1, 30, 1, 1'b0);
        window_aimed("pull-down 1 to 0", 30, 0, 30, 0, 1'b0, 3);
        track_off();
        scale_pull_down(1.0);
    endtask

    // a reference drifting past each end of the range, one code a window
    task automatic drift_cases();
        logic [5:0] pd_held;

        place(58, 30);
        track_on(4'd9);
        for (int target = 59; target <= 64; target++) begin
            aim_pull_up(target > 63 ? 63 : target);
            window_case($sformatf("drift up, pull-up aimed at %0d", target > 63 ? 63 : target));
            if (target <= CODE_TOP && (code_pu != target || alarm !== 1'b0))
                fail($sformatf("drift up: code %0d alarm %b, expected %0d", code_pu, alarm, target));
            if (target > CODE_TOP && (code_pu != CODE_TOP || alarm !== 1'b1))
                fail($sformatf("drift up past the end: code %0d alarm %b, expected 62 and ALARM", code_pu, alarm));
            if (sat !== (code_pu == CODE_TOP))
                fail($sformatf("drift up: SAT %b at code %0d", sat, code_pu));
        end
        track_off();

        place(4, 30);
        track_on(4'd9);
        for (int target = 3; target >= -2; target--) begin
            aim_pull_up(target < -1 ? -1 : target);
            pd_held = code_pd;
            window_case($sformatf("drift down, pull-up aimed at %0d", target < -1 ? -1 : target));
            if (target >= 0 && (code_pu != target || alarm !== 1'b0))
                fail($sformatf("drift down: code %0d alarm %b, expected %0d", code_pu, alarm, target));
            if (target < 0 && (code_pu != 0 || code_pd != pd_held || alarm !== 1'b1))
                fail($sformatf("drift down past the end: codes %0d %0d alarm %b, expected 0 %0d and ALARM",
                               code_pu, code_pd, alarm, pd_held));
            if (sat !== (code_pu == 0 || code_pd == 0 || code_pd == CODE_TOP))
                fail($sformatf("drift down: SAT %b at codes %0d %0d", sat, code_pu, code_pd));
        end
        track_off();
        scale_pull_down(1.0);
    endtask

    // two requests, the second timed relative to the end of the first window
    task automatic back_to_back(input int grant, input int release_cycles, input int offset);
        window_plan_t plan;
        int first;
        int second;
        int window_end_edge;
        int request_edge;
        int windows_before;
        int requests_before;

        grant_latency = grant;
        release_latency = release_cycles;
        repeat (release_cycles + 4) @(posedge clk);
        plan = plan_window(code_pu, code_pd);
        windows_before = windows_done;
        requests_before = request_edges.size();

        fork
            short_pulse(edge_count + 2);
        join_none
        request_rise(first);
        if (first < 0) begin
            fail($sformatf("back to back, grant %0d, release %0d: no UPD_REQ", grant, release_cycles));
            return;
        end

        // grant edge, end of the window, and the edge that takes the second request
        window_end_edge = first + 1 + grant + plan.end_edge - 1;
        request_edge = window_end_edge + 1 + offset;
        short_pulse(request_edge - 2);
        after_edge_number(window_end_edge + 30);

        if (offset < 0) begin
            if (windows_done != windows_before + 1 || request_edges.size() != requests_before + 1)
                fail($sformatf("back to back, grant %0d, release %0d, offset %0d: %0d windows and %0d requests, expected 1 and 1 (merged)",
                               grant, release_cycles, offset, windows_done - windows_before,
                               request_edges.size() - requests_before));
        end else begin
            second = request_edge + 1 > window_end_edge + 4 + release_cycles ? request_edge + 1
                                                                      : window_end_edge + 4 + release_cycles;
            if (windows_done != windows_before + 2 || request_edges.size() != requests_before + 2)
                fail($sformatf("back to back, grant %0d, release %0d, offset %0d: %0d windows and %0d requests, expected 2 and 2",
                               grant, release_cycles, offset, windows_done - windows_before,
                               request_edges.size() - requests_before));
            else if (request_edges[requests_before + 1] != second)
                fail($sformatf("back to back, grant %0d, release %0d, offset %0d: second UPD_REQ at edge %0d, expected %0d",
                               grant, release_cycles, offset, request_edges[requests_before + 1] - window_end_edge,
                               second - window_end_edge));
        end
    endtask

    task automatic handshake_cases();
        int found;
        int low_edge;
        int windows_before;
        int requests_before;
        window_plan_t plan;

        place(30, 30);
        track_on(4'd9);

        // every grant and release latency, the second request from before to after the window's end
        for (int grant = 0; grant < 4; grant++)
            for (int release_cycles = 0; release_cycles < 4; release_cycles++)
                for (int offset = -2; offset <= 2; offset++)
                    back_to_back(grant, release_cycles, offset);
        grant_latency = 1;
        release_latency = 1;
        $display("handshake: back-to-back requests at every grant and release latency of 0 to 3 cycles");

        // UPD_ACK low between windows for less than a period
        repeat (6) @(posedge clk);
        controller_on = 1'b0;
        upd_ack = 1'b0;
        plan = plan_window(code_pu, code_pd);
        fork
            short_pulse(edge_count + 2);
        join_none
        request_rise(found);
        before_edge_number(found + 2);
        upd_ack = 1'b1;
        after_edge_number(found + plan.end_edge + 6);
        if (upd_req !== 1'b0 || window_start_edge != found + 4)
            fail($sformatf("hand-driven grant: window at edge %0d, expected %0d", window_start_edge - found,
                           4));

        // between edges it is never sampled, so the next request keeps UPD_REQ low
        #10ns upd_ack = 1'b0;
        #40ns upd_ack = 1'b1;
        requests_before = request_edges.size();
        windows_before = windows_done;
        short_pulse(edge_count + 2);
        repeat (30) @(posedge clk);
        #1ns;
        if (request_edges.size() != requests_before || windows_done != windows_before)
            fail("a low pulse of UPD_ACK between edges let UPD_REQ rise");

        // across an edge it is sampled, UPD_REQ rises three edges later and the high grant starts
        // the window one edge after that
        low_edge = edge_count + 3;
        before_edge_number(low_edge);
        upd_ack = 1'b0;
        #40ns upd_ack = 1'b1;
        after_edge_number(low_edge + 30);
        if (request_edges.size() != requests_before + 1 || request_edges[requests_before] != low_edge + 3)
            fail($sformatf("after a low pulse of UPD_ACK across edge %0d: %0d requests, expected one at edge %0d",
                           low_edge, request_edges.size() - requests_before, low_edge + 3));
        else if (windows_done != windows_before + 1 || window_start_edge != low_edge + 4)
            fail($sformatf("after a low pulse of UPD_ACK across edge %0d: window at edge %0d, expected %0d",
                           low_edge, window_start_edge, low_edge + 4));
        upd_ack = 1'b0;
        repeat (4) @(posedge clk);

        // a low pulse between the grant's first two edges changes nothing, one across its first
        // edge puts the window one edge later
        for (int across = 0; across < 2; across++) begin
            windows_before = windows_done;
            fork
                short_pulse(edge_count + 2);
            join_none
            request_rise(found);
            before_edge_number(found + 2);
            upd_ack = 1'b1;
            if (across) begin
                #(INPUT_LEAD - 10ns) upd_ack = 1'b0;
                #40ns upd_ack = 1'b1;
            end else begin
                #(INPUT_LEAD + 10ns) upd_ack = 1'b0;
                #40ns upd_ack = 1'b1;
            end
            after_edge_number(found + 2 + 30);
            if (windows_done != windows_before + 1 || window_start_edge != found + 4 + across)
                fail($sformatf("low pulse of UPD_ACK %s the grant's first edge: window at edge %0d, expected %0d",
                               across ? "across" : "after", window_start_edge - found, 4 + across));
            upd_ack = 1'b0;
            repeat (4) @(posedge clk);
        end
        controller_on = 1'b1;
        $display("handshake: UPD_ACK low pulses of 40 ns between and across edges");
        track_off();
    endtask

    // START taken on edge grant + offset, the grant being the first edge that sees UPD_ACK
    task automatic start_in_window(input int offset);
        window_plan_t plan;
        int found;
        int grant_edge;
        int start_edge;
        int window_end_edge;
        int done_expected;
        int request_expected;
        int edges;
        int windows_before;
        bit in_window;

        grant_latency = 3;
        plan = plan_window(code_pu, code_pd);
        windows_before = windows_done;
        fork
            short_pulse(edge_count + 2);
        join_none
        request_rise(found);
        if (found < 0) begin
            fail("START in a window: no UPD_REQ");
            return;
        end
        grant_edge = found + 1 + grant_latency;
        start_edge = grant_edge + offset;
        window_end_edge = grant_edge + plan.end_edge - 1;
        in_window = start_edge > grant_edge + 2 && start_edge <= window_end_edge;
        done_expected = in_window ? window_end_edge + 34 : start_edge + 34;

        // full_calibration raises START before the second edge after it is called
        after_edge_number(start_edge - 4);
        full_calibration(edges, 4, offset == 6 ? 20 : 0);
        #1ns;
        if (edges != done_expected - (start_edge - 2) + 1)
            fail($sformatf("START at window edge %0d: DONE at edge %0d of the run, expected %0d", offset + 1,
                           edges, done_expected - (start_edge - 2) + 1));
        if (done_fall_edge != start_edge)
            fail($sformatf("START at window edge %0d: DONE fell at edge %0d, expected %0d", offset + 1,
                           done_fall_edge - grant_edge, offset));
        request_expected = start_edge > grant_edge + 2 ? window_end_edge : start_edge;
        if (request_fall_edge != request_expected)
            fail($sformatf("START at window edge %0d: UPD_REQ fell at edge %0d, expected %0d", offset + 1,
                           request_fall_edge - grant_edge, request_expected - grant_edge));
        if (windows_done != windows_before + (start_edge > grant_edge + 2))
            fail($sformatf("START at window edge %0d: %0d windows", offset + 1, windows_done - windows_before));
        runs++;
        repeat (4) @(posedge clk);
    endtask

    task automatic start_cases();
        window_plan_t plan;
        int requests_before;

        place(30, 30);
        track_on(4'd9);
        aim_pull_up(31);
        aim_pull_down(29, 31);
        plan = plan_window(code_pu, code_pd);
        for (int offset = 0; offset <= plan.end_edge; offset++) begin
            // the window's codes stay in reach of the next window's reference
            place(30, 30);
            aim_pull_up(31);
            aim_pull_down(29, 31);
            start_in_window(offset);
        end
        grant_latency = 1;
        $display("start: START taken at every edge from the grant to one edge after a window of %0d edges",
                 plan.end_edge);

        // a request during a full calibration is dropped
        requests_before = request_edges.size();
        fork
            calibrate(NOMINAL_OHM, "request during a full calibration", .quiet_cycles(20));
            short_pulse(edge_count + 20);
        join
        if (request_edges.size() != requests_before)
            fail($sformatf("a request during a full calibration raised UPD_REQ %0d times",
                           request_edges.size() - requests_before));
        track_off();
    endtask

    // UPD_ACK tied high allows one window, never raised it allows none
    task automatic ack_level_cases();
        int found;
        int requests_before;
        int windows_before;
        int edges;

        // tied high from before reset
        track_off();
        controller_on = 1'b0;
        upd_ack = 1'b1;
        reset_model(2);
        place(30, 30);
        aim_pull_up(31);
        track_on(4'd0);
        windows_before = windows_done;
        requests_before = request_edges.size();
        fork
            short_pulse(edge_count + 2);
        join_none
        request_rise(found);
        after_edge_number(found + 20);
        if (windows_done != windows_before + 1 || window_start_edge != found + 1)
            fail($sformatf("UPD_ACK tied high: %0d windows, the first at edge %0d after UPD_REQ, expected one at 1",
                           windows_done - windows_before, window_start_edge - found));
        for (int pulse = 0; pulse < 3; pulse++)
            short_pulse(edge_count + 10);
        after_edge_number(found + 1100);
        if (request_edges.size() != requests_before + 1 || windows_done != windows_before + 1)
            fail($sformatf("UPD_ACK tied high: %0d requests and %0d windows, expected one of each",
                           request_edges.size() - requests_before, windows_done - windows_before));
        $display("handshake: UPD_ACK tied high, %0d window", windows_done - windows_before);
        track_off();
        upd_ack = 1'b0;

        // never raised
        track_on(4'd9);
        windows_before = windows_done;
        fork
            short_pulse(edge_count + 2);
        join_none
        request_rise(found);
        repeat (40) @(posedge clk);
        #1ns;
        if (found < 0 || upd_req !== 1'b1 || busy !== 1'b0 || windows_done != windows_before)
            fail($sformatf("UPD_ACK never raised: UPD_REQ %b BUSY %b, %0d windows", upd_req, busy,
                           windows_done - windows_before));
        calibrate(1.02 * NOMINAL_OHM, "start while UPD_REQ waits");
        if (request_fall_edge != done_fall_edge)
            fail($sformatf("start while UPD_REQ waits: UPD_REQ fell at edge %0d, DONE at %0d",
                           request_fall_edge, done_fall_edge));
        controller_on = 1'b1;
        track_off();
    endtask

    // TRACK falling INPUT_LEAD before edge grant + offset
    task automatic track_falls(input int offset);
        window_plan_t plan;
        int found;
        int grant_edge;
        int fall_edge;
        int window_end_edge;
        int windows_before;
        bit window_expected;

        track_on(4'd9);
        grant_latency = 1;
        plan = plan_window(code_pu, code_pd);
        windows_before = windows_done;
        fork
            short_pulse(edge_count + 2);
        join_none
        request_rise(found);
        grant_edge = found + 1 + grant_latency;
        window_end_edge = grant_edge + plan.end_edge - 1;
        before_edge_number(grant_edge + offset);
        track = 1'b0;
        after_edge_number(window_end_edge + 6);

        // TRACK passes two flip-flops, so the window starts only if it was still high a
        // flip-flop later than the grant
        window_expected = offset >= 1;
        fall_edge = window_expected ? window_end_edge : grant_edge + offset + 2;
        if (windows_done != windows_before + window_expected || request_fall_edge != fall_edge)
            fail($sformatf("TRACK falling at window edge %0d: %0d windows, UPD_REQ fell at edge %0d, expected %0d and %0d",
                           offset + 1, windows_done - windows_before, request_fall_edge - grant_edge,
                           window_expected, fall_edge - grant_edge));

        // nothing more with TRACK low
        short_pulse(edge_count + 3);
        repeat (10) @(posedge clk);
        #1ns;
        if (request_fall_edge != fall_edge || upd_req !== 1'b0 || busy !== 1'b0)
            fail($sformatf("TRACK falling at window edge %0d: activity with TRACK low", offset + 1));
        runs++;
    endtask

    // a request withdrawn by TRACK after its grant, TRACK back one cycle later and a new request
    // at once, while the controller takes release_cycles to lower UPD_ACK
    task automatic withdrawn_grant(input int release_cycles);
        int found;
        int fall_edge;
        int windows_before;
        int stale_before;

        track_on(4'd9);
        grant_latency = 0;
        release_latency = release_cycles;
        windows_before = windows_done;
        stale_before = stale_windows;
        fork
            short_pulse(edge_count + 2);
        join_none
        request_rise(found);

        // UPD_ACK rises before edge found + 1, and TRACK is low for the sample of that edge only
        fall_edge = found + 1;
        before_edge_number(fall_edge);
        track = 1'b0;
        before_edge_number(fall_edge + 1);
        track = 1'b1;
        after_edge_number(fall_edge + 2);
        if (request_fall_edge != fall_edge + 2 || windows_done != windows_before)
            fail($sformatf("withdrawn grant, release %0d: UPD_REQ fell at edge %0d, expected %0d", release_cycles,
                           request_fall_edge - fall_edge, 2));
        short_pulse(fall_edge + 4);
        after_edge_number(fall_edge + 40);
        if (windows_done != windows_before + 1)
            fail($sformatf("withdrawn grant, release %0d: %0d windows after the new request, expected 1",
                           release_cycles, windows_done - windows_before));
        $display("withdrawn grant, release %0d: %0d window, %0d on a stale grant", release_cycles,
                 windows_done - windows_before, stale_windows - stale_before);
        release_latency = 1;
        grant_latency = 1;
        track_off();
        runs++;
    endtask

    task automatic track_cases();
        window_plan_t plan;
        int found;
        int fall_edge;

        place(30, 30);
        aim_pull_up(31);
        plan = plan_window(code_pu, code_pd);
        for (int offset = -1; offset < plan.end_edge; offset++)
            track_falls(offset);
        for (int release_cycles = 0; release_cycles < 6; release_cycles++)
            withdrawn_grant(release_cycles);

        // the tracking domain works again once TRACK is back
        track_on(4'd9);
        window_case("after TRACK fell");

        // TRACK falling while UPD_REQ waits
        repeat (release_latency + 3) @(posedge clk);
        controller_on = 1'b0;
        fork
            short_pulse(edge_count + 2);
        join_none
        request_rise(found);
        repeat (10) @(posedge clk);
        fall_edge = edge_count + 2;
        before_edge_number(fall_edge);
        track = 1'b0;
        after_edge_number(fall_edge + 10);
        if (request_fall_edge != fall_edge + 2 || busy !== 1'b0)
            fail($sformatf("TRACK falling while UPD_REQ waits: UPD_REQ fell at edge %0d, expected %0d",
                           request_fall_edge - fall_edge, 2));
        controller_on = 1'b1;
        $display("track: TRACK falling at every edge of a window and while UPD_REQ waits");
        track_off();
    endtask

    // reset at edge grant + offset, delay after it
    task automatic reset_in_window(input int offset, input realtime delay, input bit waiting);
        int found;
        int requests_before;

        track_on(4'd9);
        controller_on = !waiting;
        grant_latency = 1;
        fork
            short_pulse(edge_count + 2);
        join_none
        request_rise(found);
        after_edge_number(found + 2 + offset);
        #(delay - 2ns);
        rst_n = 1'b0;
        #1ns;
        check_reset($sformatf("reset at window edge %0d", offset + 1));
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1ns;
        check_reset($sformatf("released after reset at window edge %0d", offset + 1));
        controller_on = 1'b1;

        // a request now finds the tracking disarmed
        requests_before = request_edges.size();
        short_pulse(edge_count + 3);
        repeat (10) @(posedge clk);
        #1ns;
        if (request_edges.size() != requests_before || busy !== 1'b0)
            fail($sformatf("reset at window edge %0d: a request ran before a full calibration", offset + 1));
        track_off();
        runs++;
    endtask

    task automatic reset_cases();
        int offsets[7] = '{0, 2, 3, 5, 8, 10, 13};

        foreach (offsets[i]) begin
            place(i == 0 ? 62 : 30, 30);
            aim_pull_up(i == 0 ? 62 : 31);
            reset_in_window(offsets[i], i % 2 ? 30ns : 70ns, 1'b0);
        end
        place(0, 30);
        reset_in_window(20, 30ns, 1'b1);
        $display("reset: during a window at %0d points and while UPD_REQ waits", $size(offsets));
    endtask

    // requests that must find the tracking disarmed
    task automatic disarmed_requests(input string label);
        int requests_before;
        int fulls_before;

        requests_before = request_edges.size();
        fulls_before = fulls_done;
        track_on(4'd0);
        for (int pulse = 0; pulse < 3; pulse++)
            short_pulse(edge_count + 5);
        repeat (1100) @(posedge clk);
        #1ns;
        if (request_edges.size() != requests_before || fulls_done != fulls_before || busy !== 1'b0)
            fail($sformatf("%s: %0d requests", label, request_edges.size() - requests_before));
        $display("disarmed: %s, %0d requests", label, request_edges.size() - requests_before);
        track_off();
    endtask

    task automatic disarmed_cases();
        track_off();
        scale_pull_down(1.0);
        reset_model(2);
        disarmed_requests("before any full calibration");
        calibrate(NOMINAL_OHM, "arming");
        calibrate(OPEN_OHM, "open, disarming");
        disarmed_requests("after a full calibration with ALARM");
    endtask

    // requests from the interval counter, counted from the first edge after TRACK rises
    task automatic interval_case(input logic [3:0] setting, input int period, input int count,
                                 input bit track_low_too = 1'b1);
        int first_edge;
        int requests_before;

        track_off();
        interval = setting;
        requests_before = request_edges.size();
        before_edge();
        track = 1'b1;
        first_edge = edge_count + 1;

        // only UPD_REQ is watched while nothing else may happen, to keep the long settings short
        checks_paused = 1'b1;
        after_edge_number(first_edge + period - 20);
        checks_paused = 1'b0;
        after_edge_number(first_edge + 2 + count * period + 20);
        track = 1'b0;
        if (request_edges.size() != requests_before + count)
            fail($sformatf("interval %0d: %0d requests in %0d cycles, expected %0d", setting,
                           request_edges.size() - requests_before, count * period + 20, count));
        for (int index = 0; index < count && requests_before + index < request_edges.size(); index++)
            if (request_edges[requests_before + index] != first_edge + 2 + (index + 1) * period)
                fail($sformatf("interval %0d: request %0d at edge %0d, expected %0d", setting, index + 1,
                               request_edges[requests_before + index] - first_edge + 1,
                               3 + (index + 1) * period));
        $display("interval %0d: %0d requests, %0d cycles apart", setting, request_edges.size() - requests_before,
                 period);

        // none with TRACK low
        if (!track_low_too)
            return;
        requests_before = request_edges.size();
        checks_paused = 1'b1;
        repeat (period + 20) @(posedge clk);
        #1ns;
        checks_paused = 1'b0;
        if (request_edges.size() != requests_before)
            fail($sformatf("interval %0d: %0d requests with TRACK low", setting,
                           request_edges.size() - requests_before));
    endtask

    task automatic interval_cases();
        place(30, 30);
        interval_case(4'd0, 1024, 3);
        interval_case(4'd1, 2048, 2);

        // settings above 9 count as 9; 2^19 cycles take five times the rest of the bench, so this
        // runs on request only
        if ($test$plusargs("long_interval"))
            interval_case(4'd15, 1 << 19, 1, 1'b0);
    endtask

    // sequences
    initial begin
        string path;
        int gated_before;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "logic_tb: no +parameters=FILE");
        void'($value$plusargs("corner=%s", corner));
        model.analog.load_parameters(path);
        nfet_main = model.analog.gm_n;
        nfet_unit = model.analog.gu_n;
        nfet_half = model.analog.gh_n;
        grant_latency = 1;
        release_latency = 1;

        reset_model(3);
        gated_before = gated_edges;
        repeat (10) @(posedge clk);
        #1ns;
        if (gated_edges != gated_before)
            fail($sformatf("%0d gated clock edges after reset, before any START", gated_edges - gated_before));

        // open and shorted straight after reset keep the reset codes
        calibrate(OPEN_OHM, "open after reset");
        calibrate(SHORT_OHM, "shorted after reset");
        reference_runs();

        if (!$test$plusargs("references_only")) begin
            full_cases();
            every_code();
            move_cases();
            end_code_cases();
            drift_cases();
            handshake_cases();
            start_cases();
            ack_level_cases();
            track_cases();
            reset_cases();
            disarmed_cases();
            interval_cases();
        end

        repeat (4) @(posedge clk);
        $display("runs = %0d", runs);
        $display("windows = %0d", windows_done);
        $display("failures = %0d", failures);
        $finish;
    end

    // sim-time limit on the whole bench
    initial begin
        #(2.0e6 * PERIOD);
        $fatal(1, "logic_tb: the bench did not finish");
    end

endmodule
