// Successive-approximation trim of the filter's output offset, run once after every enable.
module sar_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       cmp,        // high while OUT is above VREF
    output logic [4:0] trim,
    output logic       cal,
    output logic       int_reset,
    output logic       done
);

    localparam logic [4:0] MID_CODE = 5'd16;
    localparam int CLEAR_CYCLES = 16;     // integrator reset
    localparam int SETTLE_CYCLES = 16;    // mid code after the reset, before the MSB trial
    localparam int TRIAL_CYCLES = 64;     // wait for each bit and for the check, from its code to its decision

    // 416 cycles in all. The MSB trial keeps the mid code, so the ladder settles from the reset
    // for 80 cycles before the first decision.
    //
    // A close decision that goes the wrong way in one of the first four trials leaves the search on
    // the code next to the right one, at the edge of the range it was left with (a low MSB on a part
    // that wants 16 ends on 15). The check holds the code one step past bit 0's trial code in the
    // direction of its decision and moves down by one code when OUT is below VREF there, so such a
    // decision costs nothing. One in the last trial (bit 0) or in the check leaves the code one step
    // off: the check looks only further in the direction bit 0 chose, and nothing follows the check.

    typedef enum logic [2:0] {IDLE, CLEAR, SETTLE, SEARCH, CHECK, FINISHED} state_t;

    // Asserted at once by either input, released through the synchronisers
    logic reset_n;
    assign reset_n = en & bias_ok;

    // SYNCHRONISERS
    logic [1:0] en_sync, bias_sync, cmp_sync;
    logic running;

    always_ff @(posedge clk or negedge en)
        if (!en) en_sync <= 2'b00;
        else en_sync <= {en_sync[0], 1'b1};

    always_ff @(posedge clk or negedge bias_ok)
        if (!bias_ok) bias_sync <= 2'b00;
        else bias_sync <= {bias_sync[0], 1'b1};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) cmp_sync <= 2'b00;
        else cmp_sync <= {cmp_sync[0], cmp};

    assign running = en_sync[1] & bias_sync[1];

    // SEARCH
    state_t state;
    logic [6:0] timer;
    logic [4:0] trial_bit;      // one-hot bit under trial

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            trial_bit <= '0;
            trim <= MID_CODE;
            cal <= 1'b0;
            int_reset <= 1'b0;
            done <= 1'b0;
        end else begin
            timer <= timer + 7'd1;
            case (state)
                IDLE: begin
                    timer <= '0;
                    if (running) begin
                        state <= CLEAR;
                        cal <= 1'b1;
                        int_reset <= 1'b1;
                    end
                end
                CLEAR:
                    if (timer == 7'(CLEAR_CYCLES - 1)) begin
                        state <= SETTLE;
                        timer <= '0;
                        int_reset <= 1'b0;
                    end
                SETTLE:
                    if (timer == 7'(SETTLE_CYCLES - 1)) begin
                        timer <= '0;
                        state <= SEARCH;
                        trial_bit <= 5'b10000;
                        trim <= 5'b10000;
                    end
                SEARCH:
                    if (timer == 7'(TRIAL_CYCLES - 1)) begin
                        timer <= '0;
                        // keep the bit while OUT is still above VREF, then try the next one
                        trim <= (cmp_sync[1] ? trim : trim & ~trial_bit) | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                        if (trial_bit[0]) begin
                            // the code above a kept bit 0, or the code below a dropped one
                            state <= CHECK;
                            trim <= cmp_sync[1] ? (&trim ? trim : trim + 5'd1) : trim - 5'd1;
                        end
                    end
                CHECK:
                    if (timer == 7'(TRIAL_CYCLES - 1)) begin
                        timer <= '0;
                        if (!cmp_sync[1] && trim != 5'd0) trim <= trim - 5'd1;
                        state <= FINISHED;
                        cal <= 1'b0;
                        done <= 1'b1;
                    end
                FINISHED:
                    timer <= '0;
                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
