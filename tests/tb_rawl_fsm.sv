`timescale 1ns/1ps

module tb_rawl_fsm;

    localparam realtime PERIOD = 100ns;
    localparam int CYCLES_IN_RANGE = 36;
    localparam int CYCLES_PULL_UP_FAULT = 21;
    localparam int RUN_LIMIT = 48;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic cmp = 1'b0;

    logic [6:0]  pua_on;
    logic [6:0]  pub_on;
    logic [6:0]  pdn_on;
    logic        sense_pu;
    logic        sense_pd;
    logic        cmp_en;
    logic [5:0]  code_pu;
    logic [5:0]  code_pd;
    logic        done;
    logic        alarm;
    logic [37:0] dout;

    rawl_fsm dut (.*);

    rawl_cosim wrapper (
        .din       ({cmp, start, rst_n, clk}),
        .dout_high (dout[37:32]),
        .dout_low  (dout[31:0])
    );

    always #(PERIOD / 2) clk = !clk;

    int failures = 0;
    int reset_unknowns = 0;

    task automatic fail(input string message);
        failures++;
        $display("error: %s (at %0t)", message, $realtime);
    endtask

    // behavioural comparator
    // the pull-up reads strong above pu_threshold and the pull-down above pd_threshold. A threshold
    // of -1 reads strong at every code and one of 64 weak at every code
    int pu_threshold = 32;
    int pd_threshold = 32;
    realtime last_change = 0;

    always @(pua_on or pub_on or pdn_on or sense_pu or sense_pd)
        last_change = $realtime;

    // a strobe less than one period after a replica change returns the wrong answer. A decision
    // taken in the first cycle of a bit then corrupts the code
    always @(negedge clk)
        if (cmp_en === 1'b1) begin
            logic decision;
            decision = 1'b0;
            if (sense_pu)
                decision = int'(pua_on[5:0]) > pu_threshold;
            else if (sense_pd)
                decision = !(int'(pdn_on[5:0]) > pd_threshold);
            if ($realtime - last_change < PERIOD)
                decision = !decision;
            cmp <= #5ns decision;
        end

    // gated clock activity
    int gated_edges = 0;

    always @(posedge dut.gated_clock)
        gated_edges++;

    // checks at every edge
    logic [37:0] expected_dout;

    assign expected_dout = {alarm, done, code_pd, code_pu, cmp_en, sense_pd, sense_pu,
                            pdn_on, pub_on, pua_on};

    always @(posedge clk) begin
        #1ns;
        if (rst_n === 1'b1) begin
            if ($isunknown(expected_dout))
                fail($sformatf("unknown output %b", expected_dout));
            if (dout !== expected_dout)
                fail($sformatf("cosim vector %h, outputs %h", dout, expected_dout));
            if ((|pua_on) && ((|pub_on) || (|pdn_on)))
                fail("replica A on together with B or C");
            if (pua_on[6] !== sense_pu || pub_on[6] !== sense_pd || pdn_on[6] !== sense_pd)
                fail("main devices do not follow the sense selects");
            if ((!pua_on[6] && pua_on[5:0] != 0) || (!pub_on[6] && pub_on[5:0] != 0)
                    || (!pdn_on[6] && pdn_on[5:0] != 0))
                fail("legs on with the main device off");
            if ((sense_pu || sense_pd) && !cmp_en)
                fail("replica on with the comparator asleep");
        end
    end

    // reset values
    task automatic check_reset(input string when);
        logic [37:0] reset_value;
        reset_value = {2'b00, 6'b100000, 6'b100000, 24'd0};
        for (int i = 0; i < 38; i++)
            if ($isunknown(expected_dout[i]))
                reset_unknowns++;
        if (expected_dout !== reset_value)
            fail($sformatf("%s: outputs %b, expected reset values", when, expected_dout));
    endtask

    // one calibration
    // edge 0 is the first rising edge that samples START high
    int run_count = 0;

    task automatic calibrate(input int pu, input int pd, input int start_cycles = 2,
                             input int extra_pulse_at = -1, input int hold_cycles = 4);
        bit pu_in_range;
        bit pd_in_range;
        bit expect_alarm;
        logic [5:0] pu_end;
        logic [5:0] previous_pu;
        logic [5:0] previous_pd;
        logic [5:0] expect_pu;
        logic [5:0] expect_pd;
        logic [5:0] last_pua;
        logic [5:0] last_pub;
        int expect_cycles;
        int cmp_en_rise;
        int cmp_en_fall;
        int pu_rise;
        int pu_fall;
        int pd_rise;
        int pd_fall;
        int done_fall;
        int done_rise;
        int gated_before;
        logic previous_done;
        logic previous_cmp_en;
        logic previous_sense_pu;
        logic previous_sense_pd;
        logic [11:0] previous_codes;
        logic done_before;
        string label;

        run_count++;
        label = $sformatf("run %0d (pu %0d, pd %0d)", run_count, pu, pd);

        pu_in_range = pu >= 0 && pu <= 62;
        pd_in_range = pd >= 0 && pd <= 62;
        expect_alarm = !(pu_in_range && pd_in_range);
        pu_end = pu < 0 ? 6'd0 : pu > 63 ? 6'd63 : 6'(pu);
        previous_pu = code_pu;
        previous_pd = code_pd;
        expect_pu = expect_alarm ? previous_pu : 6'(pu);
        expect_pd = expect_alarm ? previous_pd : 6'(pd);
        expect_cycles = pu_in_range ? CYCLES_IN_RANGE : CYCLES_PULL_UP_FAULT;

        pu_threshold = pu;
        pd_threshold = pd;

        cmp_en_rise = -1;
        cmp_en_fall = -1;
        pu_rise = -1;
        pu_fall = -1;
        pd_rise = -1;
        pd_fall = -1;
        done_fall = -1;
        done_rise = -1;
        last_pua = 'x;
        last_pub = 'x;

        // start
        @(posedge clk);
        #(PERIOD - 20ns) start = 1'b1;
        done_before = done;
        previous_done = done;
        previous_cmp_en = cmp_en;
        previous_sense_pu = sense_pu;
        previous_sense_pd = sense_pd;
        previous_codes = {code_pd, code_pu};

        // follow the run
        for (int edge_index = 0; edge_index <= RUN_LIMIT && done_rise < 0; edge_index++) begin
            @(posedge clk);
            #1ns;

            if (edge_index == start_cycles - 1)
                start = 1'b0;
            if (extra_pulse_at >= 0 && edge_index == extra_pulse_at)
                start = 1'b1;
            if (extra_pulse_at >= 0 && edge_index == extra_pulse_at + 2)
                start = 1'b0;

            if (cmp_en && !previous_cmp_en && cmp_en_rise < 0)
                cmp_en_rise = edge_index;
            if (!cmp_en && previous_cmp_en && cmp_en_fall < 0)
                cmp_en_fall = edge_index;
            if (sense_pu && !previous_sense_pu && pu_rise < 0)
                pu_rise = edge_index;
            if (!sense_pu && previous_sense_pu && pu_fall < 0)
                pu_fall = edge_index;
            if (sense_pd && !previous_sense_pd && pd_rise < 0)
                pd_rise = edge_index;
            if (!sense_pd && previous_sense_pd && pd_fall < 0)
                pd_fall = edge_index;
            if (!done && previous_done && done_fall < 0)
                done_fall = edge_index;
            if (done && !previous_done)
                done_rise = edge_index;

            if (sense_pu)
                last_pua = pua_on[5:0];
            if (sense_pd) begin
                if (last_pub !== 6'bx && pub_on[5:0] !== last_pub)
                    fail($sformatf("%s: copy B changed during the pull-down search", label));
                last_pub = pub_on[5:0];
            end

            if ({code_pd, code_pu} !== previous_codes && !(done && !previous_done))
                fail($sformatf("%s: codes changed at edge %0d without done rising", label, edge_index));
            if (edge_index >= 2 && done_rise < 0 && alarm)
                fail($sformatf("%s: alarm high during the run", label));

            previous_done = done;
            previous_cmp_en = cmp_en;
            previous_sense_pu = sense_pu;
            previous_sense_pd = sense_pd;
            previous_codes = {code_pd, code_pu};
        end

        // sequence
        if (done_rise != expect_cycles)
            fail($sformatf("%s: done rose at edge %0d, expected %0d", label, done_rise, expect_cycles));
        if (cmp_en_rise != 2)
            fail($sformatf("%s: cmp_en rose at edge %0d", label, cmp_en_rise));
        if (pu_rise != 6 || pu_fall != 20)
            fail($sformatf("%s: pull-up search from edge %0d to %0d", label, pu_rise, pu_fall));
        if (pu_in_range && (pd_rise != 21 || pd_fall != 35 || cmp_en_fall != 35))
            fail($sformatf("%s: pull-down search from edge %0d to %0d, cmp_en fell at %0d",
                           label, pd_rise, pd_fall, cmp_en_fall));
        if (!pu_in_range && (pd_rise != -1 || cmp_en_fall != 20))
            fail($sformatf("%s: pull-down not skipped (sense_pd rose at %0d, cmp_en fell at %0d)",
                           label, pd_rise, cmp_en_fall));
        if (done_before && done_fall != 2)
            fail($sformatf("%s: done cleared at edge %0d", label, done_fall));

        // results
        if (last_pua !== pu_end)
            fail($sformatf("%s: pull-up search ended at %0d, expected %0d", label, last_pua, pu_end));
        if (pu_in_range && last_pub !== pu_end)
            fail($sformatf("%s: copy B at %0d, expected %0d", label, last_pub, pu_end));
        if (alarm !== expect_alarm)
            fail($sformatf("%s: alarm %b at done", label, alarm));
        if (code_pu !== expect_pu || code_pd !== expect_pd)
            fail($sformatf("%s: codes %0d and %0d, expected %0d and %0d",
                           label, code_pu, code_pd, expect_pu, expect_pd));
        if (run_count == 1)
            $display("cycles_to_done = %0d", done_rise);

        // hold after done
        gated_before = gated_edges;
        repeat (hold_cycles) begin
            @(posedge clk);
            #1ns;
            if (done !== 1'b1 || alarm !== expect_alarm || cmp_en !== 1'b0
                    || code_pu !== expect_pu || code_pd !== expect_pd)
                fail($sformatf("%s: outputs moved after done", label));
        end
        if (gated_edges != gated_before)
            fail($sformatf("%s: %0d gated clock edges after done", label, gated_edges - gated_before));
    endtask

    // sequences
    initial begin
        // reset
        rst_n = 1'b0;
        #1ns;
        check_reset("reset asserted");
        repeat (3) @(posedge clk);
        #1ns;
        check_reset("reset held");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (6) @(posedge clk);
        #1ns;
        check_reset("reset released");
        if (gated_edges != 0)
            fail("gated clock ran before the first start");

        // normal runs
        calibrate(37, 22);
        calibrate(12, 45);

        // start held high through and after done
        calibrate(20, 30, .start_cycles(200), .hold_cycles(60));
        if (start !== 1'b1)
            fail("start released before the end of the held case");
        start = 1'b0;
        repeat (4) @(posedge clk);

        // start edge during a run
        calibrate(25, 40, .extra_pulse_at(12), .hold_cycles(20));

        // open reference
        calibrate(-1, 30);
        calibrate(33, 33);

        // shorted reference
        calibrate(64, 30);

        // pull-down out of range
        calibrate(30, -1);
        calibrate(30, 64);

        // end codes
        calibrate(0, 0);
        calibrate(62, 62);
        calibrate(1, 1);
        calibrate(63, 10);
        calibrate(10, 63);

        // every code
        for (int code = 0; code < 64; code++)
            calibrate(code, (code * 37 + 5) % 64);
        for (int code = -1; code < 65; code++)
            calibrate(41, code);

        // start high when reset is released
        start = 1'b1;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (40) begin
            @(posedge clk);
            #1ns;
            if (cmp_en !== 1'b0 || done !== 1'b0)
                fail("start high at reset release began a run");
        end
        start = 1'b0;
        repeat (2) @(posedge clk);

        // reset during a run
        @(posedge clk);
        #(PERIOD - 20ns) start = 1'b1;
        repeat (16) @(posedge clk);
        start = 1'b0;
        #30ns rst_n = 1'b0;
        #1ns;
        check_reset("reset during a run");
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        calibrate(18, 50);

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        if (failures == 0 && reset_unknowns == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
