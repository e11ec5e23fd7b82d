// ---------------------------------------------------------------- channel_model.sv
// Real-number model of the Tusca channel

`timescale 1ns / 1ps

// ---------------------------------------------------------------- front end
// Charge amplifier, offset trim and gain stage. The sample taken at the strobe
// is held through the next window.
module front_end_model (
    input  logic               clk,
    input  logic signed [31:0] cin_af,
    input  logic        [6:0]  code,
    input  logic        [2:0]  gain,
    input  real                gain_low,
    input  real                gain_high,
    input  real                offset,
    input  real                trim_step,
    input  real                noise_sigma,
    input  integer             noise_seed,
    output real                v_hold
);
    integer seed;
    logic   seeded = 1'b0;
    real    charge, trim, noise, slope;

    // gain steps follow the capacitor ratio, so they are equal
    always @* slope = gain_low + (gain_high - gain_low) * gain / 7.0;

    always @(negedge clk) begin
        if (!seeded) begin
            seed   = noise_seed;
            seeded = 1'b1;
        end
        noise  = noise_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        trim   = (int'(code) - 64) * trim_step;
        charge = cin_af * 1.0e-18 - trim + noise;
        v_hold <= slope * charge + offset;
    end
endmodule

// ---------------------------------------------------------------- converter
module converter_model (
    input  real v,
    input  real gm,
    input  real a2,
    input  real a3,
    input  real i_offset,
    output real i_out
);
    always @* i_out = gm * (v + a2 * v * v + a3 * v * v * v) + i_offset;
endmodule

// ---------------------------------------------------------------- current DAC and integrator
// Converter and DAC share one window a cycle. The first DAC pulse after an
// integrator reset is skipped.
module integrator_model (
    input  logic clk,
    input  logic clear,
    input  logic decision,
    input  real  i_converter,
    input  real  i_push,
    input  real  i_pull,
    input  real  window,
    input  real  c_int,
    input  real  vref,
    output real  v_int
);
    logic skip;
    real  i_dac;

    initial begin
        v_int = 0.0;
        skip  = 1'b1;
    end

    always @(posedge clk) begin
        if (clear) begin
            v_int <= vref;
            skip  <= 1'b1;
        end else begin
            i_dac  = skip ? 0.0 : (decision ? -i_pull : i_push);
            v_int <= v_int + window * (i_converter + i_dac) / c_int;
            skip  <= 1'b0;
        end
    end
endmodule

// ---------------------------------------------------------------- comparator
module comparator_model (
    input  logic clk,
    input  logic clear,
    input  real  v_int,
    input  real  vref,
    input  real  threshold,
    output logic decision
);
    initial decision = 1'b0;

    always @(negedge clk)
        decision <= !clear && (v_int > vref + threshold);
endmodule

// ---------------------------------------------------------------- channel
module channel_model (
    input  logic               clk,
    input  logic               clear,
    input  logic signed [31:0] cin_af,
    input  logic        [6:0]  code,
    input  logic        [2:0]  gain,
    output logic               bit_out
);
    real    fe_gain_low, fe_gain_high, fe_offset, trim_step, noise_sigma;
    real    conv_gm, conv_a2, conv_a3, conv_offset;
    real    dac_push, dac_pull, window, c_int, vref, comp_threshold;
    integer seed;
    real    v_hold, i_converter, v_int;

    // parameter file
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "channel_model: no +params=FILE");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "channel_model: no +seed=N");
        fe_gain_low    = parameter_value(path, "fe_gain_low");
        fe_gain_high   = parameter_value(path, "fe_gain_high");
        fe_offset      = parameter_value(path, "fe_offset");
        trim_step      = parameter_value(path, "trim_step");
        noise_sigma    = parameter_value(path, "noise_sigma");
        conv_gm        = parameter_value(path, "conv_gm");
        conv_a2        = parameter_value(path, "conv_a2");
        conv_a3        = parameter_value(path, "conv_a3");
        conv_offset    = parameter_value(path, "conv_offset");
        dac_push       = parameter_value(path, "dac_push");
        dac_pull       = parameter_value(path, "dac_pull");
        window         = parameter_value(path, "window");
        c_int          = parameter_value(path, "c_int");
        vref           = parameter_value(path, "vref");
        comp_threshold = parameter_value(path, "comp_threshold");
    end

    function automatic real parameter_value(input string path, input string wanted);
        integer handle, fields;
        string  line, name;
        real    value;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "channel_model: cannot open %s", path);
        while ($fgets(line, handle) > 0) begin
            if (line.len() > 0 && line[0] != "#") begin
                fields = $sscanf(line, "%s %f", name, value);
                if (fields == 2 && name == wanted) begin
                    $fclose(handle);
                    return value;
                end
            end
        end
        $fclose(handle);
        $fatal(1, "channel_model: %s has no parameter %s", path, wanted);
        return 0.0;
    endfunction

    front_end_model front_end (
        .clk(clk), .cin_af(cin_af), .code(code), .gain(gain),
        .gain_low(fe_gain_low), .gain_high(fe_gain_high), .offset(fe_offset),
        .trim_step(trim_step), .noise_sigma(noise_sigma), .noise_seed(seed),
        .v_hold(v_hold)
    );

    converter_model converter (
        .v(v_hold), .gm(conv_gm), .a2(conv_a2), .a3(conv_a3), .i_offset(conv_offset),
        .i_out(i_converter)
    );

    integrator_model integrator (
        .clk(clk), .clear(clear), .decision(bit_out), .i_converter(i_converter),
        .i_push(dac_push), .i_pull(dac_pull), .window(window), .c_int(c_int), .vref(vref),
        .v_int(v_int)
    );

    comparator_model comparator (
        .clk(clk), .clear(clear), .v_int(v_int), .vref(vref), .threshold(comp_threshold),
        .decision(bit_out)
    );
endmodule
