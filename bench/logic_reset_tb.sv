`timescale 1ns/1ps

module logic_reset_tb;

`define HARNESS_INPUTS_UNKNOWN
`include "bench/harness.svh"

    logic [40:0] outputs;

    assign outputs = {sat, busy, upd_req, alarm, done, code_pd, code_pu, cmp_en, sense_pd, sense_pu,
                      pdn_on, pub_on, pua_on};

    // the comparator's answer is held unknown as well until it is driven
    initial force cmp = 1'bx;

    initial begin
        int reset_unknowns;

        #(3 * PERIOD);

        // reset asserted with the clock running, every other input still unknown
        rst_n = 1'b0;
        #(PERIOD / 4) clk = 1'b0;
        repeat (2) @(negedge clk);
        {start, track, short_start, interval, upd_ack} = '0;
        force cmp = 1'b0;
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
