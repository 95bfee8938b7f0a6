// clock, reset, host controls and the model of the macro, included in a testbench module

    localparam realtime PERIOD = 100ns;
    localparam realtime INPUT_LEAD = 20ns;
    localparam int FULL_LIMIT = 60;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       track = 1'b0;
    logic       short_start = 1'b0;
    logic [3:0] interval = '0;
    logic       upd_ack = 1'b0;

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

    // one full calibration on a START pulse; edges counts from the first edge after START rises
    // to the edge that raises DONE, 0 when DONE did not rise within FULL_LIMIT edges
    task automatic full_calibration(output int edges);
        edges = 0;
        before_edge();
        start = 1'b1;
        for (int edge_number = 1; edge_number <= FULL_LIMIT && edges == 0; edge_number++) begin
            @(posedge clk);
            #1ns;
            if (edge_number == 4)
                start = 1'b0;
            if (edge_number > 3 && done === 1'b1)
                edges = edge_number;
        end
        start = 1'b0;
    endtask

    // host controller
    // UPD_ACK follows UPD_REQ, rising grant_latency edges after it and falling release_latency
    // edges after it falls
    int grant_latency = 1;
    int release_latency = 1;
    bit controller_on = 1'b1;

    always @(posedge clk)
        if (controller_on) begin
            if (upd_req === 1'b1 && upd_ack !== 1'b1) begin
                repeat (grant_latency) @(posedge clk);
                if (upd_req === 1'b1)
                    upd_ack <= #(INPUT_LEAD) 1'b1;
            end else if (upd_req !== 1'b1 && upd_ack === 1'b1) begin
                repeat (release_latency) @(posedge clk);
                upd_ack <= #(INPUT_LEAD) 1'b0;
            end
        end

    // one short calibration on a SHORT_START pulse; edges counts from the first edge after
    // UPD_ACK rises to the edge on which UPD_REQ falls, 0 when no window ended within limit edges
    task automatic short_calibration(output int edges, input int limit = 60);
        int  edge_number;
        bit  granted;
        edges = 0;
        granted = 1'b0;
        before_edge();
        short_start = 1'b1;
        edge_number = 0;
        for (int count = 1; count <= limit && edges == 0; count++) begin
            @(posedge clk);
            if (count == 4)
                short_start = 1'b0;
            if (upd_ack === 1'b1)
                granted = 1'b1;
            if (granted)
                edge_number++;
            #1ns;
            if (granted && upd_req !== 1'b1)
                edges = edge_number;
        end
        short_start = 1'b0;
    endtask
