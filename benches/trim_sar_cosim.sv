// ---------------------------------------------------------------- trim_sar_cosim.sv
// trim_sar on d_cosim pins, with a log of each edge

`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [2:0] pins_in,
    output logic [8:0] pins_out
);
    logic       clk, reset, bit_in, clear, done, decision;
    logic [6:0] code;
    integer     log_file, cycle;

    assign {clk, reset, bit_in} = pins_in;
    assign pins_out = {code, clear, done};

    trim_sar search (.clk(clk), .reset(reset), .bit_in(bit_in), .code(code), .clear(clear), .done(done));

    // edge log
    initial log_file = $fopen("trim_sar.txt", "w");

    always @(posedge clk or posedge reset)
        if (reset)
            cycle <= 0;
        else
            cycle <= cycle + 1;

    // The outputs are logged 1 ns after the edge, once they have settled. Every line is
    // flushed because the bench follows the file while ngspice runs.
    always @(posedge clk) begin
        decision = bit_in;
        #1;
        if (!reset) begin
            $fdisplay(log_file, "%0d %b %b %0d %b", cycle, decision, clear, code, done);
            $fflush(log_file);
        end
    end
endmodule
