`timescale 1ns/1ps

module logic_reset_tb;

    localparam realtime PERIOD = 100ns;

    // every input unknown from power-up
    logic clk;
    logic rst_n;
    logic start;
    logic cmp;

    logic [6:0] pua_on;
    logic [6:0] pub_on;
    logic [6:0] pdn_on;
    logic       sense_pu;
    logic       sense_pd;
    logic       cmp_en;
    logic [5:0] code_pu;
    logic [5:0] code_pd;
    logic       done;
    logic       alarm;

    rawl_fsm fsm (.*);

    logic [37:0] outputs;

    assign outputs = {alarm, done, code_pd, code_pu, cmp_en, sense_pd, sense_pu, pdn_on, pub_on, pua_on};

    initial begin
        int reset_unknowns;

        #(3 * PERIOD);

        // reset asserted with the clock running, START and CMP still unknown
        rst_n = 1'b0;
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = !clk;
        join_none
        repeat (2) @(negedge clk);
        start = 1'b0;
        cmp = 1'b0;
        repeat (2) @(negedge clk);

        rst_n = 1'b1;
        repeat (6) @(posedge clk);
        #1ns;

        reset_unknowns = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                reset_unknowns++;
        $display("outputs after reset: %b", outputs);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
