`timescale 1ns/1ps

// One calibration of the model for each reference: 240 ohm, 216 to 264 ohm in 1% steps of
// 240 ohm, open and shorted. Each run starts from reset, as the transistor bench does.
module model_sweep;

`include "bench/harness.svh"

    localparam int SWEEP_POINTS = 21;
    localparam real OPEN_OHM = 1.0e9;
    localparam real SHORT_OHM = 1.0;

    task automatic calibrate(input real ohm, input string label);
        int cycles;

        model.analog.set_reference(ohm);
        reset_macro();
        full_calibration(cycles);
        if (cycles == 0)
            $fatal(1, "model_sweep: no DONE within %0d cycles at %g ohm", FULL_LIMIT, ohm);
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
