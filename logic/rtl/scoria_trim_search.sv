// Start-up trim search

module scoria_trim_search #(
    parameter int SAMPLE_BITS   = 10,     // converter resolution
    parameter int PHASE_BITS    = 9,      // tone denominator N = 2**PHASE_BITS
    parameter int TONE_STEP     = 65,     // tone numerator M, odd
    parameter int DWELL_LOG2    = 14,     // samples a code = 2**DWELL_LOG2
    parameter int POWER_UP_WAIT = 1024,   // clocks from reset release before the first code
    parameter int CODE_WAIT     = 256,    // clocks after each code change before its dwell starts
    parameter int WAKE_WAIT     = 1024    // clocks after en rises before a paused search dwells again
) (
    input  logic                   clk,
    input  logic                   rst_n,      // asynchronous assert, active low
    input  logic                   en,         // 0 = buffer powered down, search paused
    input  logic                   search,     // 1 = code from the search, 0 = code from trim_pins
    input  logic [3:0]             trim_pins,
    input  logic [SAMPLE_BITS-1:0] sample,     // offset binary
    output logic [3:0]             trim,
    output logic                   done
);

    function automatic int larger(input int first, input int second);
        return first > second ? first : second;
    endfunction

    localparam int SUM_BITS       = SAMPLE_BITS + DWELL_LOG2;
    localparam int MAGNITUDE_BITS = SUM_BITS - 1;
    localparam int HIGH_BITS      = MAGNITUDE_BITS + 2;
    localparam int PRODUCT_BITS   = HIGH_BITS + MAGNITUDE_BITS;
    localparam int METRIC_BITS    = 2 * MAGNITUDE_BITS;
    localparam int PAIR_BITS      = $clog2(MAGNITUDE_BITS + 1);
    localparam int POSITION_BITS  = $clog2(PRODUCT_BITS);
    localparam int SQUARE_STEPS   = 2 * (MAGNITUDE_BITS + 1);
    localparam int DECIDE_STEP    = SQUARE_STEPS + PRODUCT_BITS;
    localparam int COUNT_BITS     = larger(larger($clog2(POWER_UP_WAIT), $clog2(CODE_WAIT)),
                                           larger($clog2(WAKE_WAIT), DWELL_LOG2));
    localparam logic [3:0] NOMINAL_CODE = 4'd8;

    // check the parameters
    if (TONE_STEP % 2 == 0)
        $error("TONE_STEP must be odd so that every sample phase occurs");
    if (PHASE_BITS < 3)
        $error("PHASE_BITS must be at least 3");
    // The offset and the fundamental cancel, and the sums keep their width, only over whole tone periods.
    if (DWELL_LOG2 < PHASE_BITS)
        $error("DWELL_LOG2 must be at least PHASE_BITS");
    // The squaring and comparison of one code run in the next code's wait.
    if (CODE_WAIT < DECIDE_STEP + 2)
        $error("CODE_WAIT must be at least 4 * (SAMPLE_BITS + DWELL_LOG2) + 2");
    if (POWER_UP_WAIT < 1)
        $error("POWER_UP_WAIT must be at least 1");
    // A resumed code dwells straight after the wake wait, which stands in for its code wait.
    if (WAKE_WAIT < CODE_WAIT)
        $error("WAKE_WAIT must be at least CODE_WAIT");

    typedef enum logic [2:0] {IDLE, SETTLE, DWELL, HOLD, SLEEP, WAKE} state_t;

    logic [1:0]                 reset_pipe;
    logic                       reset_n;
    logic [1:0]                 mode_pipe;
    logic                       searching;
    logic [1:0]                 enable_pipe;
    logic                       awake;
    logic                       wake_due;
    state_t                     state;
    logic                       powered;
    logic [COUNT_BITS-1:0]      count;
    logic [4:0]                 code;
    logic [3:0]                 best_code;
    logic [PHASE_BITS-1:0]      phase;
    logic signed [SUM_BITS-1:0] half_sum;
    logic signed [SUM_BITS-1:0] half_difference;
    logic [HIGH_BITS-1:0]       high;
    logic [MAGNITUDE_BITS-1:0]  low;
    logic [METRIC_BITS-1:0]     best_metric;
    logic                       below;

    // synchronise reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= '0;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    assign reset_n = reset_pipe[1];

    // synchronise the mode pin; it reads as the search through reset, so that
    // trim leaves code 8 only for the pins and never for a pin code and back
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) mode_pipe <= '1;
        else          mode_pipe <= {mode_pipe[0], search};
    assign searching = mode_pipe[1];

    // Synchronise en. It reads as high through reset, so that the power-up wait
    // keeps its length from reset release, and an en held low across the release
    // restarts the wait two clocks later.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) enable_pipe <= '1;
        else          enable_pipe <= {enable_pipe[0], en};
    assign awake = enable_pipe[1];

    // synchronise the trim pins; trim takes them only once two samples agree, so
    // that bits which change on either side of an edge never reach the DAC apart
    logic [3:0] pins_meta, pins_sync, pins_last;
    logic       pins_steady;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {pins_meta, pins_sync, pins_last} <= {3{NOMINAL_CODE}};
        else          {pins_meta, pins_sync, pins_last} <= {trim_pins, pins_meta, pins_sync};
    assign pins_steady = pins_sync == pins_last;

    // sequence
    logic [3:0] candidate;
    logic       squaring, rotating, deciding, comparing, resting;
    logic       waited, settled, dwelt, woken, finished, restart;

    // Code 16 only squares and compares code 15.
    assign candidate = 4'(code - 5'd1);
    assign squaring  = state == SETTLE && code != 0 && count < SQUARE_STEPS;
    assign rotating  = state == SETTLE && code != 0 && count >= SQUARE_STEPS && count < DECIDE_STEP;
    assign deciding  = state == SETTLE && code != 0 && count == DECIDE_STEP;
    assign comparing = squaring || rotating || deciding;
    assign resting   = !awake || wake_due;
    assign waited    = !powered && awake && count == COUNT_BITS'(POWER_UP_WAIT - 1);
    assign finished  = state == SETTLE && code[4] && count == DECIDE_STEP + 1;
    assign settled   = state == SETTLE && !code[4] && count == COUNT_BITS'(CODE_WAIT - 1);
    assign dwelt     = state == DWELL && count == COUNT_BITS'(2 ** DWELL_LOG2 - 1);
    assign woken     = state == WAKE && awake && count == COUNT_BITS'(WAKE_WAIT - 1);
    assign restart   = powered ? state == IDLE || state == SLEEP || settled || dwelt || woken
                               : waited || !awake;

    // count the power-up wait in either mode, then the wait and dwell of each code
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)           count <= '0;
        else if (restart)       count <= '0;
        else if (state != HOLD) count <= count + 1'b1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)    powered <= 1'b0;
        else if (waited) powered <= 1'b1;

    // Note every en low after the power-up wait, in either mode, so that a search
    // entered from the pins after a power-down also waits out the wake-up.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                wake_due <= 1'b0;
        else if (!awake && powered)  wake_due <= 1'b1;
        else if (woken)              wake_due <= 1'b0;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            code  <= '0;
            trim  <= NOMINAL_CODE;
            done  <= 1'b0;
        end else if (!searching) begin
            state <= IDLE;
            if (pins_steady)
                trim <= pins_sync;
            done  <= 1'b0;
        end else if (!powered) begin
            trim <= NOMINAL_CODE;
        end else begin
            case (state)
                IDLE: begin
                    state <= SETTLE;
                    code  <= '0;
                    trim  <= '0;
                end
                SETTLE: begin
                    if (finished) begin
                        state <= HOLD;
                        trim  <= best_code;
                        done  <= 1'b1;
                    end else if (resting && !comparing) begin
                        state <= SLEEP;
                    end else if (settled) begin
                        state <= DWELL;
                    end
                end
                DWELL: begin
                    if (resting) begin
                        state <= SLEEP;
                    end else if (dwelt) begin
                        state <= SETTLE;
                        code  <= code + 1'b1;
                        if (code[3:0] != 4'd15)
                            trim <= code[3:0] + 1'b1;
                    end
                end
                SLEEP: begin
                    if (awake)
                        state <= WAKE;
                end
                // The code in progress dwells again from the start, with no second
                // comparison of the code before it.
                WAKE: begin
                    if (!awake)
                        state <= SLEEP;
                    else if (woken)
                        state <= DWELL;
                end
                HOLD: ;
                default: state <= IDLE;
            endcase
        end
    end

    // correlate with the signs of the cosine and sine at twice the tone
    logic signed [SUM_BITS-1:0] deviation, accumulated;
    logic                       sine_negative, cosine_negative;
    logic [SAMPLE_BITS-1:0]     term;
    logic                       term_negative, on_sum;
    logic [SUM_BITS:0]          correlation_sum;

    assign sine_negative   = phase[PHASE_BITS-2];
    assign cosine_negative = phase[PHASE_BITS-2] ^ phase[PHASE_BITS-3];

    // The phase runs on at every clock, as the tone does, so each dwell of whole
    // periods pairs every tone phase with the same reference sign whatever code
    // came before, and equal samples give equal sums.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) phase <= '0;
        else          phase <= phase + PHASE_BITS'(TONE_STEP);

    // Register each sample with its sign already applied, as (sample - mid-scale)
    // or its ones' complement, so that the adder starts from a register.
    always_ff @(posedge clk) begin
        term          <= {~sample[SAMPLE_BITS-1], sample[SAMPLE_BITS-2:0]} ^ {SAMPLE_BITS{cosine_negative}};
        term_negative <= cosine_negative;
        // The two signs either agree or differ, so each sample moves only one of
        // (I + Q) / 2 and (I - Q) / 2, and one adder serves both. The squares of
        // these two add up to (I^2 + Q^2) / 2, which ranks the codes alike.
        on_sum        <= cosine_negative == sine_negative;
    end

    assign deviation   = SUM_BITS'(signed'(term));
    assign accumulated = on_sum ? half_sum : half_difference;

    // The extra low bit carries the +1 of the negation into the adder.
    assign correlation_sum = {accumulated, term_negative} + {deviation, term_negative};

    always_ff @(posedge clk) begin
        if (settled || woken) begin
            half_sum        <= '0;
            half_difference <= '0;
        end else if (state == DWELL) begin
            if (on_sum) half_sum        <= correlation_sum[SUM_BITS:1];
            else        half_difference <= correlation_sum[SUM_BITS:1];
        end
    end

    // square and add, a bit of each magnitude a clock, least significant first
    logic [PAIR_BITS-1:0]       pair;
    logic                       difference_step, sign, multiplier_bit, carry, shifting, fill;
    logic signed [SUM_BITS-1:0] operand;
    logic [MAGNITUDE_BITS:0]    shifted_operand;
    logic [MAGNITUDE_BITS-1:0]  addend;
    logic [HIGH_BITS-1:0]       high_base;
    logic [HIGH_BITS:0]         high_sum;

    assign difference_step = count[0];
    assign pair            = count[PAIR_BITS:1];
    assign operand         = difference_step ? half_difference : half_sum;
    assign sign            = operand[SUM_BITS-1];

    // For a negative value the multiplier bits are those of ~value, one short of
    // its magnitude, so the magnitude is added once more in the first pair.
    assign shifted_operand = {MAGNITUDE_BITS'(operand), 1'b0};
    assign multiplier_bit  = squaring && (shifted_operand[pair] ^ sign);
    assign addend          = multiplier_bit ? MAGNITUDE_BITS'(operand) ^ {MAGNITUDE_BITS{sign}} : '0;
    assign carry           = multiplier_bit && sign;
    assign high_base       = count == 0 ? '0 : high;
    assign high_sum        = {high_base, carry} + {HIGH_BITS'(addend), carry};

    // Rotate with nothing added once squared, so the product comes back in place.
    assign shifting        = (squaring && difference_step && pair != 0) || rotating;
    assign fill            = rotating && low[0];

    always_ff @(posedge clk)
        if (shifting)
            {high, low} <= {fill, high_sum[HIGH_BITS:1], low[MAGNITUDE_BITS-1:1]};
        else if (squaring)
            high <= high_sum[HIGH_BITS:1];

    // keep the smallest, a tie going to the code nearer 8
    function automatic logic [3:0] distance(input logic [3:0] value);
        return value[3] ? value - NOMINAL_CODE : NOMINAL_CODE - value;
    endfunction

    logic [POSITION_BITS-1:0] position;
    logic [PRODUCT_BITS-1:0]  best_extended;
    logic                     nearer, best_bit;

    // Codes arrive in rising order, so of two codes at equal distance the lower one is kept.
    assign nearer        = distance(candidate) < distance(best_code);
    assign position      = POSITION_BITS'(count - SQUARE_STEPS);
    assign best_extended = PRODUCT_BITS'(best_metric);
    assign best_bit      = best_extended[position];

    // compare a bit a rotation, the last difference deciding
    always_ff @(posedge clk)
        if (rotating) begin
            if (low[0] != best_bit)
                below <= best_bit;
            else if (position == 0)
                below <= nearer;
        end

    always_ff @(posedge clk)
        if (deciding && (candidate == 0 || below)) begin
            best_metric <= METRIC_BITS'({high, low});
            best_code   <= candidate;
        end

endmodule
