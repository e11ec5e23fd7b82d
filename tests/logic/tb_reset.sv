// ---------------------------------------------------------------- tb_reset.sv
// trim_sar alone from reset, unknown and random bits

`timescale 1ns / 1ps

module tb_reset;
    localparam real    PERIOD_NS    = 19531.25;
    localparam integer RESET_CYCLES = 4;
    localparam integer TIMEOUT      = 4000;
    localparam integer SEED         = 11;

    logic       clk = 1'b0;
    logic       reset;
    logic       bit_in = 1'bx;
    logic [6:0] code;
    logic       clear, done;

    trim_sar dut (.clk(clk), .reset(reset), .bit_in(bit_in), .code(code), .clear(clear),
                  .done(done));

    // ---------------------------------------------------------------- clock
    initial begin
        #(PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // ---------------------------------------------------------------- errors
    integer errors = 0;

    task automatic error(input string what);
        errors = errors + 1;
        $display("error reset %s", what);
    endtask

    task automatic expect_reset_values(input string when);
        if (code !== 7'd64 || clear !== 1'b1 || done !== 1'b0)
            error($sformatf("code %b clear %b done %b %s, expected 1000000 1 0", code, clear,
                            done, when));
    endtask

    // ---------------------------------------------------------------- unknown outputs
    // Icarus reads $isunknown of a concatenation as 1, so the outputs are
    // gathered on a net first.
    logic [8:0] outputs;
    logic [8:0] unknown = '0;
    logic       sampling = 1'b0;

    assign outputs = {code, clear, done};

    always @(negedge clk) begin
        if (sampling)
            for (int i = 0; i < 9; i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
    end

    // ---------------------------------------------------------------- decisions
    // A bit is X wherever the search must not use it: under reset, while clear
    // is high, at the edge that releases the integrator and after done.
    // Elsewhere it is a fixed-seed random bit.
    integer seed = SEED;
    integer draw;
    logic   clear_before = 1'b1;

    always @(negedge clk) begin
        draw = $random(seed);
        if (reset !== 1'b0 || clear !== 1'b0 || clear_before !== 1'b0 || done !== 1'b0)
            bit_in <= 1'bx;
        else
            bit_in <= draw[0];
        clear_before = clear;
    end

    // ---------------------------------------------------------------- sequence
    integer cycles, finished;

    initial begin
        reset = 1'b1;
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk);
        sampling = 1'b1;
        expect_reset_values("under reset");

        @(posedge clk);
        #1 reset = 1'b0;
        @(negedge clk);
        expect_reset_values("after the release");

        for (cycles = 0; cycles < TIMEOUT && done !== 1'b1; cycles++)
            @(posedge clk);
        finished = done === 1'b1;
        if (!finished)
            error($sformatf("done not asserted within %0d cycles of random bits", TIMEOUT));
        repeat (8) @(posedge clk);

        // asynchronous reset between edges
        @(negedge clk);
        #(PERIOD_NS / 4) reset = 1'b1;
        #1 expect_reset_values("1 ns after a reset between clock edges");
        @(negedge clk);

        $display("reset unknown_outputs=%0d finished=%0d errors=%0d", $countones(unknown),
                 finished, errors);
        $finish;
    end
endmodule
