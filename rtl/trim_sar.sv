// ---------------------------------------------------------------- trim_sar.sv
// Successive-approximation offset trim search

module trim_sar #(
    parameter int START_CYCLES = 32,
    parameter int CLEAR_CYCLES = 4,
    parameter int DECISIONS    = 256,
    parameter int KEEP_ONES    = 126
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       bit_in,
    output logic [6:0] code,
    output logic       clear,
    output logic       done
);
    typedef enum logic [1:0] {
        HOLD,
        COUNT,
        SETTLE,
        FINISHED
    } state_t;

    state_t     state;
    logic [6:0] trial;
    logic [8:0] timer;
    logic [8:0] ones;
    logic [8:0] tally;
    logic       keep;

    // tally includes the decision read at this edge
    assign tally = ones + {8'd0, bit_in};
    assign keep  = tally >= 9'(KEEP_ONES);

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state <= HOLD;
            trial <= 7'b1000000;
            code  <= 7'b1000000;
            timer <= 9'(START_CYCLES - 1);
            ones  <= '0;
            clear <= 1'b1;
            done  <= 1'b0;
        end else begin
            case (state)

                // integrator held in reset
                HOLD: begin
                    if (timer == '0) begin
                        state <= COUNT;
                        clear <= 1'b0;
                        ones  <= '0;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // The decision read at the first edge after the release was
                // made while the integrator still sat at vref, so counting
                // starts at the second edge and takes the next DECISIONS bits.
                COUNT: begin
                    timer <= timer + 1'b1;
                    if (timer != '0)
                        ones <= tally;
                    if (timer == 9'(DECISIONS)) begin
                        clear <= 1'b1;
                        timer <= 9'(CLEAR_CYCLES - 1);
                        trial <= trial >> 1;
                        code  <= (keep ? code : code & ~trial) | (trial >> 1);
                        if (trial == 7'b0000001)
                            state <= SETTLE;
                        else
                            state <= HOLD;
                    end
                end

                // final code with a fresh integrator
                SETTLE: begin
                    if (timer == '0) begin
                        state <= FINISHED;
                        clear <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                FINISHED: ;
            endcase
        end
    end
endmodule
