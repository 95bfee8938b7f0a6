`timescale 1ns/1ps

// Real-number stand-in for rawl_analog. Every replica is a conductance at VOUT = OVDD/2,
// G(c, h) = Gm + c Gu + h Gh, seen through its wire to the sense point. The sensed nodes
// follow from the conductance dividers, the ladder gives OVDD/2 exactly, and the comparator
// decides at the falling clock edge with offset Vos and answers td later.
module rawl_model_analog (
    input  logic       clk,
    input  logic       cmp_en,
    input  logic       sense_pu,
    input  logic       sense_pd,
    input  logic [6:0] pua_on,
    input  logic [6:0] pub_on,
    input  logic [6:0] pdn_on,
    output logic       cmp
);

    localparam int PARAMETER_COUNT = 12;

    // Icarus has no unpacked array parameters, so the names are a function
    function automatic string parameter_name(input int index);
        case (index)
            0: return "ovdd_v";
            1: return "gm_p_s";
            2: return "gu_p_s";
            3: return "gh_p_s";
            4: return "gm_n_s";
            5: return "gu_n_s";
            6: return "gh_n_s";
            7: return "r_wire_a_ohm";
            8: return "r_wire_b_ohm";
            9: return "r_wire_c_ohm";
            10: return "vos_v";
            default: return "td_ns";
        endcase
    endfunction

    // parameters, valid once every one has been given
    real ovdd;
    real gm_p, gu_p, gh_p;
    real gm_n, gu_n, gh_n;
    real r_wire_a, r_wire_b, r_wire_c;
    real vos;
    real td;
    bit  given [PARAMETER_COUNT];
    bit  loaded = 1'b0;
    int  revision = 0;

    // reference from ZQ to VSS
    real r_zq = 240.0;

    task automatic set_reference(input real ohm);
        if (!(ohm > 0.0))
            $fatal(1, "rawl_model: reference of %g ohm", ohm);
        r_zq = ohm;
        revision++;
    endtask

    // every parameter exactly once, as "name value" lines; '#' starts a comment line
    task automatic load_parameters(input string path);
        int    handle;
        int    line_number;
        int    fields;
        string line;
        string name;
        string rest;
        real   value;
        real   values [PARAMETER_COUNT];
        bit    seen [PARAMETER_COUNT];
        int    index;

        for (int i = 0; i < PARAMETER_COUNT; i++)
            seen[i] = 1'b0;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "rawl_model: cannot open parameter file '%s'", path);

        line_number = 0;
        while ($fgets(line, handle) != 0) begin
            line_number++;
            fields = $sscanf(line, "%s", name);
            if (fields < 1 || name.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields != 2)
                $fatal(1, "rawl_model: %s line %0d is not 'name value': %s", path, line_number, line);
            index = -1;
            for (int i = 0; i < PARAMETER_COUNT; i++)
                if (parameter_name(i) == name)
                    index = i;
            if (index < 0)
                $fatal(1, "rawl_model: %s line %0d: unknown parameter %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "rawl_model: %s line %0d: %s given twice", path, line_number, name);
            seen[index] = 1'b1;
            values[index] = value;
        end
        $fclose(handle);

        for (int i = 0; i < PARAMETER_COUNT; i++)
            if (!seen[i])
                $fatal(1, "rawl_model: %s gives no %s", path, parameter_name(i));

        for (int i = 0; i < PARAMETER_COUNT; i++)
            set_parameter(i, values[i], path);
    endtask

    // one parameter during a run, as from a table against temperature
    // wires may be zero and the offset takes either sign; the rest must be positive
    task automatic set_parameter(input int index, input real value, input string source);
        string name;

        if (index < 0 || index >= PARAMETER_COUNT)
            $fatal(1, "rawl_model: no parameter number %0d (from %s)", index, source);
        name = parameter_name(index);
        if (name.substr(0, 5) == "r_wire") begin
            if (!(value >= 0.0))
                $fatal(1, "rawl_model: %s = %g in %s, must not be negative", name, value, source);
        end else if (name != "vos_v" && !(value > 0.0))
            $fatal(1, "rawl_model: %s = %g in %s, must be positive", name, value, source);

        case (index)
            0: ovdd = value;
            1: gm_p = value;
            2: gu_p = value;
            3: gh_p = value;
            4: gm_n = value;
            5: gu_n = value;
            6: gh_n = value;
            7: r_wire_a = value;
            8: r_wire_b = value;
            9: r_wire_c = value;
            10: vos = value;
            default: td = value;
        endcase

        given[index] = 1'b1;
        loaded = 1'b1;
        for (int i = 0; i < PARAMETER_COUNT; i++)
            loaded &= given[i];
        revision++;
    endtask

    // replica conductance from its gate inputs, main device on on[6]
    function automatic real pull_up_conductance(input logic [6:0] on, input bit half);
        return (on[6] ? gm_p : 0.0) + real'(on[5:0]) * gu_p + (half ? gh_p : 0.0);
    endfunction

    function automatic real pull_down_conductance(input logic [6:0] on, input bit half);
        return (on[6] ? gm_n : 0.0) + real'(on[5:0]) * gu_n + (half ? gh_n : 0.0);
    endfunction

    // a replica in series with its wire
    function automatic real through_wire(input real g, input real r_wire);
        return g / (1.0 + g * r_wire);
    endfunction

    // sensed nodes
    function automatic real zq_volts(input real g_a);
        real g;
        g = through_wire(g_a, r_wire_a);
        return ovdd * g / (g + 1.0 / r_zq);
    endfunction

    function automatic real npd_volts(input real g_b, input real g_c);
        real g_top;
        real g_bottom;
        g_top = through_wire(g_b, r_wire_b);
        g_bottom = through_wire(g_c, r_wire_c);
        return (g_top + g_bottom > 0.0) ? ovdd * g_top / (g_top + g_bottom) : 0.0;
    endfunction

    function automatic real threshold();
        return ovdd / 2.0 + vos;
    endfunction

    // decisions at one code: a replica A with its half finger off, B with it on, C with it off
    function automatic bit pull_up_too_strong(input int code);
        return zq_volts(pull_up_conductance({1'b1, 6'(code)}, 1'b0)) > threshold();
    endfunction

    function automatic bit pull_down_too_strong(input int code_b, input int code_c);
        return npd_volts(pull_up_conductance({1'b1, 6'(code_b)}, 1'b1),
                         pull_down_conductance({1'b1, 6'(code_c)}, 1'b0)) < threshold();
    endfunction

    // the transmission gates; with both open vsen keeps its last level
    real v_zq;
    real v_npd;
    real vsen = 0.0;

    // parameters and the reference may change during a run, so revision is in the list
    always @(pua_on, pub_on, pdn_on, sense_pu, sense_pd, revision) begin
        v_zq = loaded ? zq_volts(pull_up_conductance(pua_on, 1'b0)) : 0.0;
        v_npd = loaded ? npd_volts(pull_up_conductance(pub_on, 1'b1),
                                   pull_down_conductance(pdn_on, 1'b0)) : 0.0;
        if (sense_pu === 1'b1)
            vsen = v_zq;
        else if (sense_pd === 1'b1)
            vsen = v_npd;
    end

    // comparator, at rest with out = 0 while disabled
    initial cmp = 1'b0;

    always @(negedge clk)
        if (cmp_en === 1'b1) begin
            if (!loaded)
                $fatal(1, "rawl_model: the comparator strobed before any parameters were loaded");
            cmp <= #(td) (vsen > threshold());
        end

    always @(cmp_en)
        if (cmp_en !== 1'b1)
            cmp <= 1'b0;

endmodule

// rawl_fsm with the model in place of the analog blocks
module rawl_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       track,
    input  logic       short_start,
    input  logic [3:0] interval,
    input  logic       upd_ack,
    output logic [6:0] pua_on,
    output logic [6:0] pub_on,
    output logic [6:0] pdn_on,
    output logic       sense_pu,
    output logic       sense_pd,
    output logic       cmp_en,
    output logic       cmp,
    output logic [5:0] code_pu,
    output logic [5:0] code_pd,
    output logic       done,
    output logic       alarm,
    output logic       upd_req,
    output logic       busy,
    output logic       sat
);

    rawl_fsm fsm (.*);

    rawl_model_analog analog (.*);

endmodule
