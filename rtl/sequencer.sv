// Arming sequencer for the kapwell well monitor, which tests the detector with its own charge after each wake-up.
`timescale 1ns / 1ps

module sequencer #(
    parameter int SYNC_STAGES    = 2,
    parameter int BIAS_CYCLES    = 8,   // wait for BIAS_OK
    parameter int SETTLE_CYCLES  = 3,   // I_S refills the well
    parameter int FIRE_CYCLES    = 4,
    parameter int CLEAR_CYCLES   = 2,
    parameter int CHECK_CYCLES   = 5,   // two stale samples, then three taken after CLR fell
    parameter int STALE_SAMPLES  = 2,   // FLAG samples still in the synchroniser
    parameter int LIMIT_CYCLES   = 24   // from PD release, FAIL past this
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic PD,
    input  logic BIAS_OK,
    input  logic FLAG,
    output logic HOLD,
    output logic FIRE,
    output logic CLR,
    output logic READY,
    output logic FAIL
);

    // RESET SYNCHRONISER
    // PD and RST_N set the pipe at once and it releases on the clock, so every flop below leaves reset on one edge.
    logic async_reset;
    logic [SYNC_STAGES-1:0] reset_pipe;
    logic reset;

    assign async_reset = PD | ~RST_N;

    always_ff @(posedge CLK or posedge async_reset)
        if (async_reset) reset_pipe <= '1;
        else             reset_pipe <= {reset_pipe[SYNC_STAGES-2:0], 1'b0};

    assign reset = reset_pipe[SYNC_STAGES-1];

    // INPUT SYNCHRONISERS
    logic [SYNC_STAGES-1:0] bias_pipe;
    logic [SYNC_STAGES-1:0] flag_pipe;
    logic bias_seen;
    logic flag_seen;

    always_ff @(posedge CLK or posedge async_reset)
        if (async_reset) begin
            bias_pipe <= '0;
            flag_pipe <= '0;
        end else begin
            bias_pipe <= {bias_pipe[SYNC_STAGES-2:0], BIAS_OK};
            flag_pipe <= {flag_pipe[SYNC_STAGES-2:0], FLAG};
        end

    assign bias_seen = bias_pipe[SYNC_STAGES-1];
    assign flag_seen = flag_pipe[SYNC_STAGES-1];

    // STATE MACHINE
    typedef enum logic [2:0] {
        WAIT_BIAS,
        SETTLE,
        FIRE_TEST,
        CLEAR_FLAG,
        CHECK,
        ARMED,
        FAILED
    } state_t;

    localparam int STEP_BITS  = 4;
    localparam int TOTAL_BITS = 5;

    state_t state, state_next;
    logic [STEP_BITS-1:0]  step;     // cycles in this state
    logic [TOTAL_BITS-1:0] total;    // cycles since the synchronised release
    logic over_limit;
    logic judged;                    // the sample now seen was taken inside this state

    assign over_limit = total >= TOTAL_BITS'(LIMIT_CYCLES - SYNC_STAGES - 1);
    assign judged     = step >= STEP_BITS'(STALE_SAMPLES);

    always_comb begin
        state_next = state;

        case (state)
            WAIT_BIAS:
                if (bias_seen)
                    state_next = SETTLE;
                else if (step == STEP_BITS'(BIAS_CYCLES - 1))
                    state_next = FAILED;

            // FIRE rises only once FLAG was seen low after the settle time
            SETTLE:
                if (step >= STEP_BITS'(SETTLE_CYCLES - 1) && !flag_seen)
                    state_next = FIRE_TEST;

            // the first samples here predate FIRE and are ignored
            FIRE_TEST:
                if (judged && flag_seen)
                    state_next = CLEAR_FLAG;
                else if (step == STEP_BITS'(FIRE_CYCLES - 1))
                    state_next = FAILED;

            CLEAR_FLAG:
                if (step == STEP_BITS'(CLEAR_CYCLES - 1))
                    state_next = CHECK;

            // only samples taken after CLR fell are judged
            CHECK:
                if (judged && flag_seen)
                    state_next = FAILED;
                else if (step == STEP_BITS'(CHECK_CYCLES - 1))
                    state_next = ARMED;

            ARMED:   state_next = ARMED;
            FAILED:  state_next = FAILED;
            default: state_next = FAILED;
        endcase

        if (over_limit && state_next != ARMED)
            state_next = FAILED;
    end

    always_ff @(posedge CLK or posedge reset)
        if (reset) begin
            state <= WAIT_BIAS;
            step  <= '0;
            total <= '0;
        end else begin
            state <= state_next;
            step  <= (state_next == state) ? step + 1'b1 : '0;
            if (state_next != ARMED && state_next != FAILED)
                total <= total + 1'b1;
        end

    // REGISTERED OUTPUTS
    // Outputs come straight from flops so the macro never sees a decode glitch.
    always_ff @(posedge CLK or posedge reset)
        if (reset) begin
            HOLD  <= 1'b1;
            CLR   <= 1'b1;
            FIRE  <= 1'b0;
            READY <= 1'b0;
            FAIL  <= 1'b0;
        end else begin
            HOLD  <= state_next == WAIT_BIAS || state_next == FAILED;    // the bias may be missing in FAILED
            CLR   <= state_next == WAIT_BIAS || state_next == SETTLE || state_next == CLEAR_FLAG;
            FIRE  <= FIRE || state_next == FIRE_TEST;    // the plate stays up until power-down
            READY <= state_next == ARMED;
            FAIL  <= state_next == FAILED;
        end

endmodule
