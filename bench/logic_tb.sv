`timescale 1ns/1ps

module logic_tb;

    localparam realtime PERIOD = 100ns;
    localparam realtime START_LEAD = 20ns;
    localparam int CYCLES_IN_RANGE = 37;
    localparam int CYCLES_PULL_UP_ALARM = 22;
    localparam int RUN_LIMIT = 60;
    localparam int SWEEP_POINTS = 21;
    localparam real NOMINAL_OHM = 240.0;
    localparam real OPEN_OHM = 1.0e9;
    localparam real SHORT_OHM = 1.0;
    localparam logic [5:0] CODE_RESET = 6'b100000;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;

    logic [6:0] pua_on;
    logic [6:0] pub_on;
    logic [6:0] pdn_on;
    logic       sense_pu;
    logic       sense_pd;
    logic       cmp_en;
    logic       cmp;
    logic [5:0] code_pu;
    logic [5:0] code_pd;
    logic       done;
    logic       alarm;

    rawl_model model (.*);

    always #(PERIOD / 2) clk = !clk;

    string corner = "tt";
    int failures = 0;
    int runs = 0;

    task automatic fail(input string message);
        failures++;
        $display("fail: %s: %s (at %0t)", corner, message, $realtime);
    endtask

    // the 480 ohm paths, at every change of their gates
    // an unknown gate counts as on, once the first reset has been applied
    bit reset_applied = 1'b0;

    always @(pua_on[6] or pub_on[6] or pdn_on[6])
        if (reset_applied && pua_on[6] !== 1'b0 && (pub_on[6] !== 1'b0 || pdn_on[6] !== 1'b0))
            fail($sformatf("replica A and the B-C path on together (pua_on %b, pub_on %b, pdn_on %b)",
                           pua_on, pub_on, pdn_on));

    // code changes
    // every time step in which a code bit moves is counted, and each clock cycle may hold at most
    // one, which must be the rising edge that raises DONE
    int       code_steps = 0;
    realtime  code_step_time = -1.0;
    realtime  clock_rise_time = -1.0;
    bit       reset_in_cycle = 1'b0;
    int       code_steps_seen = 0;
    logic     done_at_edge;

    always @(code_pu or code_pd)
        if ($realtime != code_step_time) begin
            code_steps++;
            code_step_time = $realtime;
        end

    always @(negedge rst_n)
        reset_in_cycle = 1'b1;

    always @(posedge clk) begin
        clock_rise_time = $realtime;
        done_at_edge = done;
        #1ns;
        if (code_steps != code_steps_seen && !reset_in_cycle && rst_n === 1'b1) begin
            if (code_steps - code_steps_seen > 1)
                fail($sformatf("codes moved %0d times in one clock cycle", code_steps - code_steps_seen));
            else if (code_step_time != clock_rise_time)
                fail($sformatf("codes moved at %0t, off the rising clock edge", code_step_time));
            else if (!(done_at_edge === 1'b0 && done === 1'b1))
                fail($sformatf("codes moved to %b %b on an edge that did not raise DONE", code_pu, code_pd));
        end
        code_steps_seen = code_steps;
        reset_in_cycle = rst_n !== 1'b1;
    end

    // gated clock after DONE
    int gated_edges = 0;

    always @(posedge model.fsm.gated_clock)
        gated_edges++;

    // expected codes, from the model's own decisions over every code
    logic [5:0] kept_pu = CODE_RESET;
    logic [5:0] kept_pd = CODE_RESET;

    task automatic expect_run(output bit alarm_expected, output bit pull_down_skipped,
                              output logic [5:0] pu_expected, output logic [5:0] pd_expected);
        int pu_last;
        int pd_last;

        pu_last = -1;
        for (int code = 0; code < 64; code++)
            if (!model.analog.pull_up_too_strong(code))
                pu_last = code;
        pull_down_skipped = model.analog.pull_up_too_strong(0) || !model.analog.pull_up_too_strong(63);
        alarm_expected = pull_down_skipped;

        pd_last = -1;
        if (!pull_down_skipped) begin
            for (int code = 0; code < 64; code++)
                if (!model.analog.pull_down_too_strong(pu_last, code))
                    pd_last = code;
            alarm_expected = model.analog.pull_down_too_strong(pu_last, 0)
                             || !model.analog.pull_down_too_strong(pu_last, 63);
        end

        if (alarm_expected) begin
            pu_expected = kept_pu;
            pd_expected = kept_pd;
        end else begin
            pu_expected = 6'(pu_last);
            pd_expected = 6'(pd_last);
        end
    endtask

    // outputs at rest
    task automatic check_idle(input string label, input logic done_expected, input logic alarm_expected);
        if (done !== done_expected || alarm !== alarm_expected || code_pu !== kept_pu || code_pd !== kept_pd)
            fail($sformatf("%s: done %b alarm %b codes %b %b, expected %b %b %b %b", label, done, alarm,
                           code_pu, code_pd, done_expected, alarm_expected, kept_pu, kept_pd));
        if (cmp_en !== 1'b0 || sense_pu !== 1'b0 || sense_pd !== 1'b0
                || pua_on !== '0 || pub_on !== '0 || pdn_on !== '0)
            fail($sformatf("%s: cmp_en %b sense %b %b replicas %b %b %b, expected all off", label, cmp_en,
                           sense_pu, sense_pd, pua_on, pub_on, pdn_on));
    endtask

    task automatic reset_model(input int cycles);
        @(negedge clk);
        rst_n = 1'b0;
        reset_applied = 1'b1;
        #1ns;
        kept_pu = CODE_RESET;
        kept_pd = CODE_RESET;
        check_idle("reset asserted", 1'b0, 1'b0);
        repeat (cycles) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check_idle("reset released", 1'b0, 1'b0);
    endtask

    // one calibration
    // edge 1 is the first rising clock edge after START rises. START falls after edge start_edges,
    // or stays high when start_edges is 0; a second pulse may rise after edge pulse_at
    task automatic calibrate(input real ohm, input string name, input int start_edges = 4,
                             input int pulse_at = 0, input int quiet_cycles = 6);
        bit         alarm_expected;
        bit         pull_down_skipped;
        logic [5:0] pu_expected;
        logic [5:0] pd_expected;
        int         cycles_expected;
        int         done_edge;
        bit         done_low;
        int         gated_before;
        string      label;

        runs++;
        label = $sformatf("%s at %0.6g ohm", name, ohm);
        model.analog.set_reference(ohm);
        expect_run(alarm_expected, pull_down_skipped, pu_expected, pd_expected);
        cycles_expected = pull_down_skipped ? CYCLES_PULL_UP_ALARM : CYCLES_IN_RANGE;

        @(posedge clk);
        #(PERIOD - START_LEAD) start = 1'b1;

        done_edge = 0;
        done_low = 1'b0;
        for (int edge_number = 1; edge_number <= RUN_LIMIT && done_edge == 0; edge_number++) begin
            @(posedge clk);
            #1ns;
            if (edge_number == start_edges)
                start = 1'b0;
            if (pulse_at > 0 && edge_number == pulse_at)
                start = 1'b1;
            if (pulse_at > 0 && edge_number == pulse_at + 2)
                start = 1'b0;

            if (done === 1'b0)
                done_low = 1'b1;
            else if (done_low && done === 1'b1)
                done_edge = edge_number;
            if (edge_number >= 3 && done_edge == 0 && (done !== 1'b0 || alarm !== 1'b0))
                fail($sformatf("%s: done %b alarm %b during the run, edge %0d", label, done, alarm,
                               edge_number));
        end

        if (done_edge == 0) begin
            fail($sformatf("%s: no DONE within %0d edges", label, RUN_LIMIT));
            return;
        end
        if (done_edge != cycles_expected)
            fail($sformatf("%s: DONE at edge %0d, expected %0d", label, done_edge, cycles_expected));
        if (alarm !== alarm_expected)
            fail($sformatf("%s: alarm %b, expected %b", label, alarm, alarm_expected));
        if (code_pu !== pu_expected || code_pd !== pd_expected)
            fail($sformatf("%s: codes %0d and %0d, expected %0d and %0d", label, code_pu, code_pd,
                           pu_expected, pd_expected));
        $display("run %s: done at edge %0d, code_pu %0d, code_pd %0d, alarm %b", label, done_edge,
                 code_pu, code_pd, alarm);
        kept_pu = pu_expected;
        kept_pd = pd_expected;

        // no activity after DONE
        gated_before = gated_edges;
        repeat (quiet_cycles) begin
            @(posedge clk);
            #1ns;
            check_idle({label, ", after DONE"}, 1'b1, alarm_expected);
        end
        if (gated_edges != gated_before)
            fail($sformatf("%s: %0d gated clock edges after DONE", label, gated_edges - gated_before));
    endtask

    task automatic reference_runs();
        calibrate(NOMINAL_OHM, "nominal");
        for (int step = 0; step < SWEEP_POINTS; step++)
            calibrate(NOMINAL_OHM * (0.90 + 0.01 * step), "sweep");
        calibrate(OPEN_OHM, "open");
        calibrate(SHORT_OHM, "shorted");
    endtask

    // sequences
    initial begin
        string path;
        logic [5:0] good_pu;
        logic [5:0] good_pd;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "logic_tb: no +parameters=FILE");
        void'($value$plusargs("corner=%s", corner));
        model.analog.load_parameters(path);

        reset_model(3);

        // open and shorted straight after reset keep the reset codes
        calibrate(OPEN_OHM, "open after reset");
        calibrate(SHORT_OHM, "shorted after reset");
        reference_runs();

        if (!$test$plusargs("references_only")) begin
            // good codes kept through ALARM
            calibrate(0.90 * NOMINAL_OHM, "good");
            good_pu = code_pu;
            good_pd = code_pd;
            if (good_pu == CODE_RESET || good_pd == CODE_RESET)
                fail("the good run ended at the reset code, so kept codes are not told from reset ones");
            calibrate(OPEN_OHM, "open after good");
            calibrate(SHORT_OHM, "shorted after good");
            if (code_pu !== good_pu || code_pd !== good_pd)
                fail($sformatf("codes %b %b after ALARM, good ones were %b %b", code_pu, code_pd,
                               good_pu, good_pd));

            // START held high after DONE starts nothing
            calibrate(NOMINAL_OHM, "start held", .start_edges(0), .quiet_cycles(60));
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
            @(posedge clk);
            #(PERIOD - START_LEAD) start = 1'b1;
            repeat (4) @(posedge clk);
            start = 1'b0;
            repeat (12) @(posedge clk);
            #30ns rst_n = 1'b0;
            #1ns;
            kept_pu = CODE_RESET;
            kept_pd = CODE_RESET;
            check_idle("reset during a run", 1'b0, 1'b0);
            if (cmp !== 1'b0)
                fail("comparator output high after reset during a run");
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            repeat (4) @(posedge clk);
            #1ns;
            check_idle("released after reset during a run", 1'b0, 1'b0);
            calibrate(OPEN_OHM, "open after reset during a run");
            calibrate(1.05 * NOMINAL_OHM, "after reset during a run");

            // START high at reset release is no edge
            start = 1'b1;
            reset_model(2);
            repeat (40) begin
                @(posedge clk);
                #1ns;
                check_idle("start high at reset release", 1'b0, 1'b0);
            end
            start = 1'b0;
            repeat (2) @(posedge clk);
            calibrate(NOMINAL_OHM, "after start high at reset release");
        end

        $display("runs = %0d", runs);
        $display("failures = %0d", failures);
        $finish;
    end

    // sim-time limit on the whole bench
    initial begin
        #(2000 * RUN_LIMIT * PERIOD);
        $fatal(1, "logic_tb: the bench did not finish");
    end

endmodule
