// ---------------------------------------------------------------- channel_tb.sv
// Model records: static input or sine, bits to a file

`timescale 1ns / 1ps

module channel_tb;
    localparam real PERIOD_NS = 19531.25;
    localparam real PI = 3.14159265358979;

    logic               clk = 1'b0;
    logic               clear = 1'b1;
    logic signed [31:0] cin_af = 0;
    logic        [6:0]  code;
    logic        [2:0]  gain;
    logic               bit_out;

    integer imbalance_af, static_af, amplitude_af, tone_cycles, settle, count, handle;
    integer code_value, gain_value;
    string  out_path;

    channel_model dut (.clk(clk), .clear(clear), .cin_af(cin_af), .code(code), .gain(gain),
                       .bit_out(bit_out));

    // clk rises at T/2, as on the transistor benches
    initial begin
        #(PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    function automatic integer required(input string name);
        integer value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "channel_tb: no +%s=N", name);
        return value;
    endfunction

    // input at the strobe of cycle n
    function automatic integer input_af(input integer n);
        if (amplitude_af == 0)
            return imbalance_af + static_af;
        return imbalance_af + $rtoi($floor(amplitude_af * $sin(2.0 * PI * tone_cycles * n / count) + 0.5));
    endfunction

    initial begin
        integer n;
        imbalance_af = required("imbalance_af");
        static_af    = required("cin_af");
        amplitude_af = required("amplitude_af");
        tone_cycles  = required("tone_cycles");
        settle       = required("settle");
        count        = required("count");
        code_value   = required("code");
        gain_value   = required("gain");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "channel_tb: no +out=FILE");
        if (code_value < 0 || code_value > 127 || gain_value < 0 || gain_value > 7)
            $fatal(1, "channel_tb: code %0d or gain %0d out of range", code_value, gain_value);
        if (settle < 1 || count < 1)
            $fatal(1, "channel_tb: settle and count must be positive");
        code = code_value[6:0];
        gain = gain_value[2:0];
        handle = $fopen(out_path, "w");
        if (handle == 0)
            $fatal(1, "channel_tb: cannot write %s", out_path);

        // settling with the integrator held, released after a rising edge
        cin_af = input_af(0);
        repeat (settle) @(posedge clk);
        #1 clear = 1'b0;
        @(posedge clk);

        // one decision a cycle, read at the rising edge after its strobe
        for (n = 0; n < count; n = n + 1) begin
            @(posedge clk) $fwrite(handle, "%0d", bit_out);
            #1 cin_af = input_af(n + 1);
        end
        $fwrite(handle, "\n");
        $fclose(handle);
        $finish;
    end
endmodule
