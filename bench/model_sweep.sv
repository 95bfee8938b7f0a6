`timescale 1ns/1ps

// One calibration of the model for each reference: 240 ohm, 216 to 264 ohm in 1% steps of
// 240 ohm, open and shorted. Each run starts from reset, as the transistor bench does.
module model_sweep;

    localparam realtime PERIOD = 100ns;
    localparam int RUN_LIMIT = 100;
    localparam int SWEEP_POINTS = 21;
    localparam real OPEN_OHM = 1.0e9;
    localparam real SHORT_OHM = 1.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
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

    task automatic calibrate(input real ohm, input string label);
        int cycles;

        model.analog.set_reference(ohm);
        rst_n = 1'b0;
        start = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        start = 1'b1;
        cycles = 0;
        while (done !== 1'b1) begin
            @(posedge clk);
            #1;
            cycles++;
            if (cycles > RUN_LIMIT)
                $fatal(1, "model_sweep: no DONE within %0d cycles at %g ohm", RUN_LIMIT, ohm);
        end
        start = 1'b0;

        if ((^{code_pu, code_pd, alarm}) === 1'bx)
            $fatal(1, "model_sweep: unknown outputs at %g ohm: %b %b %b", ohm, code_pu, code_pd, alarm);
        $display("run %s r_zq_ohm=%0.6g code_pu=%0d code_pd=%0d alarm=%0d cycles=%0d",
                 label, ohm, code_pu, code_pd, alarm, cycles);
    endtask

    initial begin
        string path;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "model_sweep: no +parameters=FILE");
        model.analog.load_parameters(path);

        calibrate(240.0, "nominal");
        for (int step = 0; step < SWEEP_POINTS; step++)
            calibrate(240.0 * (0.90 + 0.01 * step), "sweep");
        calibrate(OPEN_OHM, "open");
        calibrate(SHORT_OHM, "shorted");

        $display("model_sweep finished");
        $finish;
    end

endmodule
