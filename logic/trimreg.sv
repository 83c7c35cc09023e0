// =============================================================================
// trimreg.sv  always-on enable and trim register with ready
// =============================================================================
module trimreg #(
    parameter int unsigned START_CYCLES      = 32,     // 0.98 ms at 32.768 kHz
    parameter int unsigned BIAS_CYCLES       = 32,     // 0.98 ms
    parameter int unsigned PLAIN_MIN_CYCLES  = 100,    // 3.05 ms
    parameter int unsigned CORE_TICKS_POWER  = 6,
    parameter int unsigned TAP_TICKS_POWER   = 22,
    parameter int unsigned CORE_TICKS_DRIVEN = 2,
    parameter int unsigned TAP_TICKS_DRIVEN  = 15,
    parameter int unsigned CORE_TICKS_PLAIN  = 3,
    parameter int unsigned TAP_TICKS_PLAIN   = 0,
    parameter int unsigned TICK_TIMEOUT      = 16384,  // 0.50 s
    parameter int unsigned WAKE_CYCLES       = 1       // 30.5 us
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wr,
    input  logic [5:0] wdata,
    output logic       en,
    output logic [3:0] trim,
    output logic       ready,
    output logic       bias,
    output logic       drive,
    output logic       timer,
    output logic       timer_tap,
    input  logic       tick,
    input  logic       tick_tap,
    output logic       en_syn,
    output logic [3:0] trim_syn,
    output logic       ready_syn,
    output logic       bias_syn,
    output logic       drive_syn,
    output logic       timer_syn,
    output logic       timer_tap_syn,
    input  logic       tick_syn,
    input  logic       tick_tap_syn
);

    // timers of one field
    localparam int unsigned TIMERS = 2;
    localparam int unsigned CORE   = 0;
    localparam int unsigned TAP    = 1;

    function automatic int unsigned larger(int unsigned first, int unsigned second);
        return first > second ? first : second;
    endfunction

    // counter widths
    localparam int unsigned TICKS_MOST =
        larger(larger(larger(CORE_TICKS_POWER, TAP_TICKS_POWER), larger(CORE_TICKS_DRIVEN, TAP_TICKS_DRIVEN)),
               larger(CORE_TICKS_PLAIN, TAP_TICKS_PLAIN));
    localparam int unsigned TICK_BITS  = TICKS_MOST > 0 ? $clog2(TICKS_MOST + 1) : 1;
    localparam int unsigned WAIT_BITS  = $clog2(TICK_TIMEOUT);
    localparam int unsigned START_BITS = $clog2(START_CYCLES + BIAS_CYCLES + 1);
    localparam int unsigned PLAIN_BITS = PLAIN_MIN_CYCLES > 0 ? $clog2(PLAIN_MIN_CYCLES + 1) : 1;
    localparam int unsigned WAKE_BITS  = $clog2(WAKE_CYCLES + 1);
    localparam logic [3:0]  TRIM_RESET = 4'd8;

    // The follower cannot reach the taps of codes 13 to 15, which sit near VSS, so the
    // tree alone sets the body there and drive stays low.
    localparam logic [3:0]  FIRST_UNDRIVEN = 4'd13;

    // fields of the two rails, selected by wdata[5]
    localparam int unsigned FIELDS = 2;
    localparam int unsigned RF     = 0;
    localparam int unsigned SYN    = 1;

    // phases of the settling sequence
    typedef enum logic [1:0] {
        RUNNING,    // timers counting, bias high from its start
        RELEASING,  // both counts reached, drive and timers low
        QUIETING,   // bias low, one cycle before settled
        SETTLED
    } phase_t;

    // reset synchroniser
    // Assertion reaches every register at once; release waits two edges of clk.
    logic [1:0] rst_pipe;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_pipe <= 2'b00;
        else        rst_pipe <= {rst_pipe[0], 1'b1};

    assign rst_sync_n = rst_pipe[1];

    // write port
    logic       write_field, write_en;
    logic [3:0] write_trim;

    assign {write_field, write_en, write_trim} = wdata;

    // fields
    // A write loads only the field it selects; the other field keeps its sequence.
    wire [FIELDS-1:0][TIMERS-1:0] field_tick = {{tick_tap_syn, tick_syn}, {tick_tap, tick}};
    wire [FIELDS-1:0][TIMERS-1:0] field_timer;
    wire [FIELDS-1:0]             field_en, field_ready, field_bias, field_drive;
    wire [FIELDS-1:0][3:0]        field_trim;

    for (genvar field = 0; field < FIELDS; field++) begin : rail
        logic                  selected, code_changed, driven, core_counted, counts_reached, floor_reached;
        logic                  plain_written;
        logic                  en_reg, en_next, ready_reg;
        logic [3:0]            trim_reg, trim_next;
        logic [WAKE_BITS-1:0]  wake_count, wake_next;
        logic [START_BITS-1:0] start_left, start_next;
        logic [PLAIN_BITS-1:0] plain_left, plain_next;
        phase_t                phase, phase_next;
        logic                  after_reset, after_reset_next;
        logic                  code_written;
        logic                  bias_reg, bias_next;
        logic                  drive_reg, drive_next;
        logic [TIMERS-1:0]     counted, emptied;

        // write
        assign selected      = wr && write_field == field;
        assign en_next       = selected ? write_en   : en_reg;
        assign trim_next     = selected ? write_trim : trim_reg;
        assign code_changed  = trim_next != trim_reg;
        assign plain_written = code_changed && trim_next >= FIRST_UNDRIVEN;
        assign driven        = trim_reg < FIRST_UNDRIVEN;

        // wake count
        always_comb
            if (en_next && !en_reg)
                wake_next = WAKE_BITS'(WAKE_CYCLES);
            else if (wake_count != 0)
                wake_next = wake_count - 1'b1;
            else
                wake_next = wake_count;

        // timers
        // Both rise on the release edge; a write restarts them one edge after its own.
        for (genvar which = 0; which < TIMERS; which++) begin : count
            logic                 tick_rose, tick_counted, running, running_next;
            logic [2:0]           tick_pipe;
            logic [TICK_BITS-1:0] ticks_left, ticks_next, ticks_restart;
            logic [WAIT_BITS-1:0] wait_count, wait_next;

            localparam int unsigned TICKS_POWER  = which == CORE ? CORE_TICKS_POWER  : TAP_TICKS_POWER;
            localparam int unsigned TICKS_DRIVEN = which == CORE ? CORE_TICKS_DRIVEN : TAP_TICKS_DRIVEN;
            localparam int unsigned TICKS_PLAIN  = which == CORE ? CORE_TICKS_PLAIN  : TAP_TICKS_PLAIN;

            // tick_pipe[1] is the synchronised tick and tick_pipe[2] its value one edge earlier.
            always_ff @(posedge clk or negedge rst_sync_n)
                if (!rst_sync_n) tick_pipe <= 3'b000;
                else             tick_pipe <= {tick_pipe[1:0], field_tick[field][which]};

            assign tick_rose = tick_pipe[1] && !tick_pipe[2];

            // A tick first sampled on or before the edge the timer rose belongs to the charge
            // before it, so rises are counted from the third edge of the run on.
            assign tick_counted = running && (tick_rose && wait_count < WAIT_BITS'(TICK_TIMEOUT - 2) ||
                                              wait_count == 0);

            assign ticks_restart = after_reset ? TICK_BITS'(TICKS_POWER) :
                                   trim_next < FIRST_UNDRIVEN ? TICK_BITS'(TICKS_DRIVEN) :
                                   TICK_BITS'(TICKS_PLAIN);

            always_comb begin
                running_next = running;
                ticks_next   = ticks_left;
                wait_next    = wait_count;
                if (code_changed) begin
                    running_next = 1'b0;
                    ticks_next   = ticks_restart;
                end else if (tick_counted) begin
                    running_next = 1'b0;
                    ticks_next   = ticks_left - 1'b1;
                end else if (running)
                    wait_next    = wait_count - 1'b1;
                else if (ticks_left != 0) begin
                    running_next = 1'b1;
                    wait_next    = WAIT_BITS'(TICK_TIMEOUT - 1);
                end
            end

            always_ff @(posedge clk or negedge rst_sync_n)
                if (!rst_sync_n) begin
                    running    <= TICKS_POWER != 0;
                    ticks_left <= TICK_BITS'(TICKS_POWER);
                    wait_count <= WAIT_BITS'(TICK_TIMEOUT - 1);
                end else begin
                    running    <= running_next;
                    ticks_left <= ticks_next;
                    wait_count <= wait_next;
                end

            assign counted[which] = tick_counted;
            assign emptied[which] = ticks_next == 0;

            // running leaves reset high, so the release edge itself raises the timer.
            assign field_timer[field][which] = running && rst_sync_n;
        end

        // plain floor
        // plain_next reaches 0 on the write's edge + PLAIN_MIN_CYCLES. Every code change loads
        // it, so a driven write drops the floor of the plain write before it.
        always_comb
            if (code_changed)
                plain_next = plain_written ? PLAIN_BITS'(PLAIN_MIN_CYCLES) : '0;
            else if (plain_left != 0)
                plain_next = plain_left - 1'b1;
            else
                plain_next = plain_left;

        // settling sequence
        // start_left counts from the release edge to bias at START_CYCLES and to the end of
        // the follower's settling at START_CYCLES + BIAS_CYCLES, where it reads 1. The later
        // of that floor and the plain floor holds.
        assign core_counted   = counted[CORE];
        assign counts_reached = &emptied;
        assign floor_reached  = start_left <= 1 && plain_next == 0;

        always_comb begin
            phase_next       = phase;
            start_next       = start_left != 0 ? start_left - 1'b1 : start_left;
            bias_next        = bias_reg;
            drive_next       = drive_reg;
            after_reset_next = after_reset;

            if (start_left == START_BITS'(BIAS_CYCLES + 1))
                bias_next = 1'b1;
            if (start_left == 1 && !code_written)
                drive_next = driven;
            if (code_written && core_counted)
                drive_next = driven;

            case (phase)
                RELEASING: begin
                    phase_next = QUIETING;
                    bias_next  = 1'b0;
                end
                QUIETING:
                    phase_next = SETTLED;
                default: ;
            endcase

            // A new code restarts the sequence with the follower already biased.
            if (code_changed) begin
                phase_next = RUNNING;
                bias_next  = 1'b1;
                drive_next = 1'b0;
            end

            if (phase_next == RUNNING && counts_reached && floor_reached) begin
                phase_next = RELEASING;
                drive_next = 1'b0;
            end

            // The power-on counts hold through restarts until the sequence settles.
            if (phase_next == SETTLED)
                after_reset_next = 1'b0;
        end

        // registers
        // ready is registered from the next state, so it falls on the edge that clears en
        // or changes trim, never one cycle later.
        always_ff @(posedge clk or negedge rst_sync_n)
            if (!rst_sync_n) begin
                en_reg       <= 1'b0;
                trim_reg     <= TRIM_RESET;
                wake_count   <= WAKE_BITS'(WAKE_CYCLES);
                phase        <= RUNNING;
                start_left   <= START_BITS'(START_CYCLES + BIAS_CYCLES);
                plain_left   <= '0;
                after_reset  <= 1'b1;
                code_written <= 1'b0;
                bias_reg     <= 1'b0;
                drive_reg    <= 1'b0;
                ready_reg    <= 1'b0;
            end else begin
                en_reg       <= en_next;
                trim_reg     <= trim_next;
                wake_count   <= wake_next;
                phase        <= phase_next;
                start_left   <= start_next;
                plain_left   <= plain_next;
                after_reset  <= after_reset_next;
                code_written <= code_written || code_changed;
                bias_reg     <= bias_next;
                drive_reg    <= drive_next;
                ready_reg    <= en_next && phase_next == SETTLED && wake_next == 0;
            end

        assign field_en[field]    = en_reg;
        assign field_trim[field]  = trim_reg;
        assign field_ready[field] = ready_reg;
        assign field_bias[field]  = bias_reg;
        assign field_drive[field] = drive_reg;
    end

    // outputs
    assign en            = field_en[RF];
    assign trim          = field_trim[RF];
    assign ready         = field_ready[RF];
    assign bias          = field_bias[RF];
    assign drive         = field_drive[RF];
    assign timer         = field_timer[RF][CORE];
    assign timer_tap     = field_timer[RF][TAP];
    assign en_syn        = field_en[SYN];
    assign trim_syn      = field_trim[SYN];
    assign ready_syn     = field_ready[SYN];
    assign bias_syn      = field_bias[SYN];
    assign drive_syn     = field_drive[SYN];
    assign timer_syn     = field_timer[SYN][CORE];
    assign timer_tap_syn = field_timer[SYN][TAP];

endmodule
