`timescale 1ns/1ps

// Drift record of the tracking mode. A full calibration at the table's first row, then TRACK
// high with the interval counter at 2^10 cycles and the harness controller granting every
// window. Each row of the table holds for one short calibration, which is judged on the edge
// that ends its window. bench/model.py writes the rows, quadratic in temperature through the
// parameter sets at three temperatures.
module model_drift;

`include "bench/harness.svh"

    localparam real REFERENCE_OHM = 240.0;
    localparam int INTERVAL_CYCLES = 1 << 10;
    localparam int REQUEST_LIMIT = INTERVAL_CYCLES + 64;
    localparam int WINDOW_LIMIT = 60;
    localparam int COLUMNS = 12;

    real temperatures [$];
    real values [$];

    function automatic string trimmed(input string text);
        int last;
        last = text.len() - 1;
        while (last >= 0 && (text[last] == "\n" || text[last] == "\r" || text[last] == " "
                             || text[last] == "\t"))
            last--;
        if (last < 0)
            return "";
        return text.substr(0, last);
    endfunction

    // a comment line, the column line, then one row of numbers for each temperature
    task automatic read_table(input string path);
        int    handle;
        int    line_number;
        int    fields;
        string line;
        string word;
        string columns;
        string rest;
        real   temperature;
        real   row [COLUMNS];
        bit    columns_seen;

        columns = "temperature_c";
        for (int i = 0; i < COLUMNS; i++)
            columns = {columns, " ", model.analog.parameter_name(i)};

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model_drift: cannot open table '%s'", path);

        line_number = 0;
        columns_seen = 1'b0;
        while ($fgets(line, handle) != 0) begin
            line_number++;
            fields = $sscanf(line, "%s", word);
            if (fields < 1 || word.substr(0, 0) == "#")
                continue;
            if (!columns_seen) begin
                if (trimmed(line) != columns)
                    $fatal(1, "model_drift: %s line %0d is not the column line '%s'", path, line_number,
                           columns);
                columns_seen = 1'b1;
                continue;
            end
            fields = $sscanf(line, "%f %f %f %f %f %f %f %f %f %f %f %f %f %s", temperature, row[0], row[1],
                             row[2], row[3], row[4], row[5], row[6], row[7], row[8], row[9], row[10],
                             row[11], rest);
            if (fields != COLUMNS + 1)
                $fatal(1, "model_drift: %s line %0d is not %0d numbers: %s", path, line_number,
                       COLUMNS + 1, line);
            temperatures.push_back(temperature);
            for (int i = 0; i < COLUMNS; i++)
                values.push_back(row[i]);
        end
        $fclose(handle);

        if (!columns_seen || temperatures.size() == 0)
            $fatal(1, "model_drift: %s holds no rows", path);
    endtask

    task automatic take_row(input int row, input string path);
        for (int i = 0; i < COLUMNS; i++)
            model.analog.set_parameter(i, values[row * COLUMNS + i],
                                       $sformatf("%s at %0.3f C", path, temperatures[row]));
    endtask

    // waits for the interval counter's request, then for the window to end
    task automatic next_window(input int step);
        int cycles;

        cycles = 0;
        while (upd_req !== 1'b1) begin
            @(posedge clk);
            #1ns;
            cycles++;
            if (cycles > REQUEST_LIMIT)
                $fatal(1, "model_drift: no update request within %0d cycles at step %0d", REQUEST_LIMIT,
                       step);
        end

        cycles = 0;
        while (upd_req === 1'b1) begin
            @(posedge clk);
            #1ns;
            cycles++;
            if (cycles > WINDOW_LIMIT)
                $fatal(1, "model_drift: the window of step %0d did not end within %0d cycles", step,
                       WINDOW_LIMIT);
        end
    endtask

    initial begin
        string path;
        int    edges;
        int    full_pu;

        if (!$value$plusargs("table=%s", path))
            $fatal(1, "model_drift: no +table=FILE");
        read_table(path);

        take_row(0, path);
        model.analog.set_reference(REFERENCE_OHM);
        reset_macro();
        full_calibration(edges);
        if (edges == 0 || alarm !== 1'b0)
            $fatal(1, "model_drift: the full calibration at %0.3f C ended with edges %0d and alarm %b",
                   temperatures[0], edges, alarm);
        $display("full r_zq_ohm=%0.6g temperature_c=%0.3f code_pu=%0d code_pd=%0d alarm=%0d edges=%0d",
                 REFERENCE_OHM, temperatures[0], code_pu, code_pd, alarm, edges);

        interval = 4'd0;
        before_edge();
        track = 1'b1;

        for (int step = 1; step <= temperatures.size(); step++) begin
            take_row(step - 1, path);
            next_window(step);
            if ((^{code_pu, code_pd, alarm}) === 1'bx)
                $fatal(1, "model_drift: unknown outputs after step %0d: %b %b %b", step, code_pu, code_pd,
                       alarm);
            full_pu = pull_up_search();
            $display("short step=%0d temperature_c=%0.3f code_pu=%0d code_pd=%0d full_pu=%0d full_pd=%0d search_pd=%0d alarm=%0d",
                     step, temperatures[step - 1], code_pu, code_pd, full_pu, pull_down_search(full_pu),
                     pull_down_search(code_pu), alarm);
        end

        $display("model_drift finished");
        $finish;
    end

endmodule
