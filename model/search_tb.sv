// ---------------------------------------------------------------- search_tb.sv
// Offset trim search of trim_sar on the model

`timescale 1ns / 1ps

module search_tb;
    localparam real PERIOD_NS = 19531.25;
    localparam int  LIMIT     = 32 + 7 * 300 + 64;

    logic               clk = 1'b0;
    logic               reset = 1'b1;
    logic               clear, done, bit_out;
    logic        [6:0]  code;
    logic        [2:0]  gain;
    logic signed [31:0] cin_af;
    integer             imbalance_af, gain_value, cycles;

    channel_model dut (.clk(clk), .clear(clear), .cin_af(cin_af), .code(code), .gain(gain),
                       .bit_out(bit_out));

    trim_sar search (.clk(clk), .reset(reset), .bit_in(bit_out), .code(code), .clear(clear),
                     .done(done));

    initial begin
        #(PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    initial begin
        if (!$value$plusargs("imbalance_af=%d", imbalance_af))
            $fatal(1, "search_tb: no +imbalance_af=N");
        if (!$value$plusargs("gain=%d", gain_value) || gain_value < 0 || gain_value > 7)
            $fatal(1, "search_tb: no +gain=N from 0 to 7");
        cin_af = imbalance_af;
        gain   = gain_value[2:0];

        #(PERIOD_NS) reset = 1'b0;
        for (cycles = 0; cycles < LIMIT && done !== 1'b1; cycles = cycles + 1)
            @(posedge clk);
        if (done !== 1'b1)
            $fatal(1, "search_tb: no done after %0d cycles", cycles);
        $display("search code %0d cycles %0d", code, cycles);
        $finish;
    end
endmodule
