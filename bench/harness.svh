    localparam realtime PERIOD = 100ns;
    localparam realtime INPUT_LEAD = 20ns;
    localparam int FULL_LIMIT = 60;

    // the reset test defines HARNESS_INPUTS_UNKNOWN so that every input starts unknown
`ifdef HARNESS_INPUTS_UNKNOWN
    logic       clk;
    logic       rst_n;
    logic       start;
    logic       track;
    logic       short_start;
    logic [3:0] interval;
    logic       upd_ack;
`else
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       track = 1'b0;
    logic       short_start = 1'b0;
    logic [3:0] interval = '0;
    logic       upd_ack = 1'b0;
`endif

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
    logic       upd_req;
    logic       busy;
    logic       sat;

    rawl_model model (.*);

    always #(PERIOD / 2) clk = !clk;

    // the codes a full calibration would find now, from the model's own comparisons, -1 where
    // every code reads too strong
    function automatic int pull_up_search();
        int last;
        last = -1;
        for (int code = 0; code < 64; code++)
            if (!model.analog.pull_up_too_strong(code))
                last = code;
        return last;
    endfunction

    function automatic int pull_down_search(input int code_b);
        int last;
        last = -1;
        if (code_b < 0)
            return -1;
        for (int code = 0; code < 64; code++)
            if (!model.analog.pull_down_too_strong(code_b, code))
                last = code;
        return last;
    endfunction

    // host inputs change INPUT_LEAD before a rising edge
    task automatic before_edge();
        @(posedge clk);
        #(PERIOD - INPUT_LEAD);
    endtask

    task automatic reset_macro(input int cycles = 2);
        @(negedge clk);
        rst_n = 1'b0;
        repeat (cycles) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
    endtask

    // one full calibration on a START pulse
    // edges counts from the first edge after START rises to the edge that raises DONE, and is 0
    // when DONE did not rise within FULL_LIMIT edges. START falls after edge release_at, or stays
    // high when release_at is 0, and a second pulse of two edges rises after edge pulse_at
    task automatic full_calibration(output int edges, input int release_at = 4, input int pulse_at = 0);
        edges = 0;
        before_edge();
        start = 1'b1;
        for (int edge_number = 1; edge_number <= FULL_LIMIT && edges == 0; edge_number++) begin
            @(posedge clk);
            #1ns;
            if (edge_number == release_at)
                start = 1'b0;
            if (pulse_at > 0 && edge_number == pulse_at)
                start = 1'b1;
            if (pulse_at > 0 && edge_number == pulse_at + 2)
                start = 1'b0;
            if (edge_number > 3 && done === 1'b1)
                edges = edge_number;
        end
        if (release_at > 0)
            start = 1'b0;
    endtask

    // host controller
    // it samples UPD_REQ just after each rising edge, raises UPD_ACK INPUT_LEAD before the edge
    // grant_latency cycles later, and lowers it in the same way release_latency cycles after
    // UPD_REQ falls
    int grant_latency = 1;
    int release_latency = 1;
    bit controller_on = 1'b1;

    initial forever begin
        @(posedge clk);
        #1ns;
        if (controller_on && upd_req === 1'b1 && upd_ack !== 1'b1) begin
            #(PERIOD - INPUT_LEAD - 1ns + grant_latency * PERIOD);
            if (controller_on && upd_req === 1'b1)
                upd_ack = 1'b1;
        end else if (controller_on && upd_req !== 1'b1 && upd_ack === 1'b1) begin
            #(PERIOD - INPUT_LEAD - 1ns + release_latency * PERIOD);
            if (controller_on)
                upd_ack = 1'b0;
        end
    end

    // one short calibration on a SHORT_START pulse, with TRACK already high
    // edges counts from the first edge that sees UPD_REQ and UPD_ACK both high to the edge on which
    // UPD_REQ falls, and is 0 when no window ended within limit edges of the pulse
    task automatic short_calibration(output int edges, input int limit = 60);
        int edge_number;
        bit granted;

        edges = 0;
        edge_number = 0;
        granted = 1'b0;
        before_edge();
        short_start = 1'b1;
        for (int count = 1; count <= limit && edges == 0; count++) begin
            @(posedge clk);
            if (upd_req === 1'b1 && upd_ack === 1'b1)
                granted = 1'b1;
            if (granted)
                edge_number++;
            #1ns;
            if (count == 4)
                short_start = 1'b0;
            if (granted && upd_req !== 1'b1)
                edges = edge_number;
        end
        short_start = 1'b0;
    endtask
