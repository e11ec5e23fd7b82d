// ---------------------------------------------------------------- tb_trim.sv
// Trim search around the channel model, with scoreboard

`timescale 1ns / 1ps

module tb_trim;
    localparam real    PERIOD_NS    = 19531.25;
    localparam integer START_CYCLES = 32;
    localparam integer MIN_CLEAR    = 2;
    localparam integer DECISIONS    = 256;
    localparam integer KEEP_ONES    = 126;
    localparam integer TIMEOUT      = 4000;
    localparam integer AFTER_DONE   = 64;
    localparam integer SHOWN_ERRORS = 4;

    logic               clk = 1'b0;
    logic               reset = 1'b1;
    logic signed [31:0] cin_af = 0;
    logic        [2:0]  gain = 3'd0;
    logic        [6:0]  code;
    logic               clear, done, bit_out;

    trim_sar dut (.clk(clk), .reset(reset), .bit_in(bit_out), .code(code), .clear(clear),
                  .done(done));

    channel_model channel (.clk(clk), .clear(clear), .cin_af(cin_af), .code(code), .gain(gain),
                           .bit_out(bit_out));

    // ---------------------------------------------------------------- clock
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

    // ---------------------------------------------------------------- errors
    string  name = "";
    integer errors = 0;

    task automatic error(input string what);
        errors = errors + 1;
        if (errors <= SHOWN_ERRORS)
            $display("error %s %s", name, what);
    endtask

    // ---------------------------------------------------------------- unknown outputs
    // Icarus reads $isunknown of a concatenation as 1, so the outputs are
    // gathered on a net first.
    logic [8:0] outputs;
    logic       running = 1'b0;
    logic       reported = 1'b0;

    assign outputs = {code, clear, done};

    always @(negedge clk) begin
        if (running && !reported && $isunknown(outputs)) begin
            error($sformatf("unknown output at %0.1f us: code %b clear %b done %b",
                            $realtime / 1000.0, code, clear, done));
            reported = 1'b1;
        end
    end

    // ---------------------------------------------------------------- scoreboard
    // Sampled at the rising edge, ahead of the registers, as the search sees
    // them. A release is an edge with clear low after one with clear high. The
    // bit read at that edge was decided on a reset integrator, and the next
    // 256 bits are the window.
    integer     releases;
    integer     held;
    integer     since;
    integer     ones;
    integer     step_bit;
    logic [6:0] expected;
    logic       clear_before;
    logic       checking_bit;
    logic       keep;
    logic       settled;

    task automatic scoreboard_reset();
        releases     = 0;
        held         = 0;
        since        = 0;
        ones         = 0;
        expected     = 7'b1000000;
        clear_before = 1'b1;
        checking_bit = 1'b0;
        settled      = 1'b0;
    endtask

    always @(posedge clk) begin
        if (reset) begin
            scoreboard_reset();
        end else begin

            // decision applied at the last edge of the window
            if (checking_bit) begin
                checking_bit = 1'b0;
                // later steps are judged on the code that the search holds
                if (code[step_bit] !== keep) begin
                    error($sformatf("bit %0d is %b after %0d ones, expected %b", step_bit,
                                    code[step_bit], ones, keep));
                    keep = code[step_bit];
                end
                if (clear !== 1'b1)
                    error("clear not asserted after 256 decisions");
                if (done !== 1'b0)
                    error("done asserted before the integrator reset");
                expected[step_bit] = keep;
                if (step_bit > 0)
                    expected[step_bit - 1] = 1'b1;
            end

            // release with the final code
            if (clear === 1'b0 && clear_before === 1'b1 && done === 1'b1) begin
                if (held < MIN_CLEAR)
                    error($sformatf("clear held %0d cycles before done", held));
                settled = 1'b1;
                since   = 0;
                held    = 0;

            // release for a step
            end else if (clear === 1'b0 && clear_before === 1'b1) begin
                releases = releases + 1;
                step_bit = 7 - releases;
                if (releases == 1 && held < START_CYCLES)
                    error($sformatf("clear held %0d cycles after reset", held));
                if (releases > 1 && held < MIN_CLEAR)
                    error($sformatf("clear held %0d cycles between steps", held));
                if (releases > 7)
                    error("more than seven releases");
                else if (code !== expected)
                    error($sformatf("code %b at release %0d, expected %b", code, releases,
                                    expected));
                since = 1;
                ones  = 0;
                held  = 0;
            end else if (clear === 1'b1) begin
                held = held + 1;
                if (since > 0 && since <= DECISIONS && !done)
                    error($sformatf("window cut after %0d decisions", since - 1));
                since = 0;
            end else if (since > 0) begin
                since = since + 1;
                if (since <= DECISIONS + 1)
                    ones = ones + bit_out;
                if (since == DECISIONS + 1 && releases <= 7) begin
                    keep         = ones >= KEEP_ONES;
                    checking_bit = 1'b1;
                end
            end

            clear_before = clear;
        end
    end

    // ---------------------------------------------------------------- cases
    integer     handle, fields, cimb, gain_code, interrupt, cycles, finished, total;
    logic [6:0] final_code;
    string      cases_path, line;

    task automatic run_case();
        finished = 0;
        reported = 1'b0;
        cin_af   = cimb;
        gain     = gain_code[2:0];
        reset    = 1'b1;
        repeat (3) @(posedge clk);
        #1 reset = 1'b0;
        running = 1'b1;

        // reset again part way through the search
        if (interrupt > 0) begin
            repeat (interrupt) @(posedge clk);
            #1 reset = 1'b1;
            repeat (2) @(posedge clk);
            #1 reset = 1'b0;
        end

        for (cycles = 0; cycles < TIMEOUT && done !== 1'b1; cycles++)
            @(posedge clk);
        if (done !== 1'b1) begin
            error($sformatf("done not asserted within %0d cycles", TIMEOUT));
        end else begin
            finished = 1;
            @(posedge clk);
            if (releases != 7)
                error($sformatf("%0d releases before done", releases));
            if (!settled)
                error("no integrator reset with the final code");
            if (code !== expected)
                error($sformatf("final code %b, expected %b", code, expected));
            final_code = code;
            for (int n = 0; n < AFTER_DONE; n++) begin
                @(posedge clk);
                if (code !== final_code || done !== 1'b1 || clear !== 1'b0) begin
                    error($sformatf("outputs moved after done: code %b done %b clear %b",
                                    code, done, clear));
                    break;
                end
            end
        end
        running = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("cases=%s", cases_path))
            $fatal(1, "tb_trim: no +cases=FILE");
        handle = $fopen(cases_path, "r");
        if (handle == 0)
            $fatal(1, "tb_trim: cannot open %s", cases_path);

        @(negedge clk);
        total = 0;
        while ($fgets(line, handle) > 0) begin
            if (line.len() > 1 && line[0] != "#") begin
                fields = $sscanf(line, "%s %d %d %d", name, cimb, gain_code, interrupt);
                if (fields != 4 || gain_code < 0 || gain_code > 7 || interrupt < 0)
                    $fatal(1, "tb_trim: bad case line: %s", line);
                errors = 0;
                run_case();
                // an unknown code is printed as -1
                $display("case %s cimb_af=%0d gain=%0d code=%0d finished=%0d errors=%0d", name,
                         cimb, gain_code, $isunknown(code) ? -1 : int'(code), finished, errors);
                total = total + 1;
            end
        end
        $fclose(handle);
        $display("cases_run %0d", total);
        $finish;
    end
endmodule
