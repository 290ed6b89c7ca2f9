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
    localparam int SETTLE_CYCLES = 32;    // mid code after the reset, before the MSB trial

    typedef enum logic [2:0] {IDLE, CLEAR, SETTLE, SEARCH, FINISHED} state_t;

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
    logic [6:0] wait_end;

    // Waits per trial, 400 cycles in all. The ladder rings down from a trim step with a
    // 42 us envelope, so the large steps of bits 3 and 2 get the long waits. The MSB trial
    // keeps the mid code, where the error left from the reset scales with the offset itself.
    always_comb
        case (trial_bit)
            5'b10000: wait_end = 7'd31;
            5'b01000: wait_end = 7'd99;
            5'b00100: wait_end = 7'd85;
            5'b00010: wait_end = 7'd69;
            default: wait_end = 7'd63;
        endcase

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
                    if (timer == wait_end) begin
                        timer <= '0;
                        // keep the bit while OUT is still above VREF, then try the next one
                        trim <= (cmp_sync[1] ? trim : trim & ~trial_bit) | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                        if (trial_bit[0]) begin
                            state <= FINISHED;
                            cal <= 1'b0;
                            done <= 1'b1;
                        end
                    end
                FINISHED:
                    timer <= '0;
                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
