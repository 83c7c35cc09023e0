// =============================================================================
// trimreg.sv  always-on enable and trim register with ready
// =============================================================================
module trimreg #(
    parameter int unsigned START_CYCLES = 32,     // 0.98 ms at 32.768 kHz
    parameter int unsigned BIAS_CYCLES  = 64,     // 1.95 ms
    parameter int unsigned POWER_TICKS  = 8,
    parameter int unsigned TRIM_TICKS   = 4,
    parameter int unsigned TICK_TIMEOUT = 16384,  // 0.50 s
    parameter int unsigned WAKE_CYCLES  = 1       // 30.5 us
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
    input  logic       tick,
    output logic       en_syn,
    output logic [3:0] trim_syn,
    output logic       ready_syn,
    output logic       bias_syn,
    output logic       drive_syn,
    output logic       timer_syn,
    input  logic       tick_syn
);

    // counter widths
    localparam int unsigned WAIT_LONGEST =
        TICK_TIMEOUT > BIAS_CYCLES && TICK_TIMEOUT > START_CYCLES ? TICK_TIMEOUT :
        BIAS_CYCLES > START_CYCLES ? BIAS_CYCLES : START_CYCLES;
    localparam int unsigned WAIT_BITS  = WAIT_LONGEST > 1 ? $clog2(WAIT_LONGEST) : 1;
    localparam int unsigned TICK_BITS  = $clog2((POWER_TICKS > TRIM_TICKS ? POWER_TICKS : TRIM_TICKS) + 1);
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
    typedef enum logic [2:0] {
        STARTING,   // after reset, bias low
        BIASING,    // follower settling
        TIMING,     // timer charging, waiting for a tick
        EMPTYING,   // timer low for one cycle after a tick
        RELEASING,  // drive and timer low, bias high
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
    wire [FIELDS-1:0]      field_tick = {tick_syn, tick};
    wire [FIELDS-1:0]      field_en, field_ready, field_bias, field_drive, field_timer;
    wire [FIELDS-1:0][3:0] field_trim;

    for (genvar field = 0; field < FIELDS; field++) begin : rail
        logic                 selected, code_changed, tick_rose, tick_counted;
        logic                 en_reg, en_next, ready_reg;
        logic [3:0]           trim_reg, trim_next;
        logic [WAKE_BITS-1:0] wake_count, wake_next;
        logic [2:0]           tick_pipe;
        phase_t               phase, phase_next;
        logic [WAIT_BITS-1:0] wait_count, wait_next;
        logic [TICK_BITS-1:0] ticks_left, ticks_next;
        logic                 bias_reg, bias_next;
        logic                 drive_reg, drive_next;
        logic                 timer_reg, timer_next;

        // tick synchroniser
        // tick_pipe[1] is the synchronised tick and tick_pipe[2] its value one edge earlier.
        always_ff @(posedge clk or negedge rst_sync_n)
            if (!rst_sync_n) tick_pipe <= 3'b000;
            else             tick_pipe <= {tick_pipe[1:0], field_tick[field]};

        assign tick_rose    = tick_pipe[1] && !tick_pipe[2];
        assign tick_counted = tick_rose || wait_count == 0;

        // write
        assign selected     = wr && write_field == field;
        assign en_next      = selected ? write_en   : en_reg;
        assign trim_next    = selected ? write_trim : trim_reg;
        assign code_changed = trim_next != trim_reg;

        // wake count
        always_comb
            if (en_next && !en_reg)
                wake_next = WAKE_BITS'(WAKE_CYCLES);
            else if (wake_count != 0)
                wake_next = wake_count - 1'b1;
            else
                wake_next = wake_count;

        // settling sequence
        // wait_count times the start, the follower and the tick timeout in turn.
        always_comb begin
            phase_next = phase;
            wait_next  = wait_count;
            ticks_next = ticks_left;
            bias_next  = bias_reg;
            drive_next = drive_reg;
            timer_next = timer_reg;

            case (phase)
                STARTING, BIASING:
                    if (wait_count != 0)
                        wait_next = wait_count - 1'b1;
                    else if (phase == STARTING) begin
                        phase_next = BIASING;
                        wait_next  = WAIT_BITS'(BIAS_CYCLES - 1);
                        bias_next  = 1'b1;
                    end else begin
                        phase_next = TIMING;
                        wait_next  = WAIT_BITS'(TICK_TIMEOUT - 1);
                        drive_next = trim_reg < FIRST_UNDRIVEN;
                        timer_next = 1'b1;
                    end

                TIMING:
                    if (!tick_counted)
                        wait_next = wait_count - 1'b1;
                    else if (ticks_left > 1) begin
                        phase_next = EMPTYING;
                        ticks_next = ticks_left - 1'b1;
                        timer_next = 1'b0;
                    end else begin
                        phase_next = RELEASING;
                        ticks_next = '0;
                        drive_next = 1'b0;
                        timer_next = 1'b0;
                    end

                EMPTYING: begin
                    phase_next = TIMING;
                    wait_next  = WAIT_BITS'(TICK_TIMEOUT - 1);
                    timer_next = 1'b1;
                end

                RELEASING: begin
                    phase_next = QUIETING;
                    bias_next  = 1'b0;
                end

                default:
                    phase_next = SETTLED;
            endcase

            // A new code restarts the sequence with the follower already biased.
            if (code_changed) begin
                phase_next = BIASING;
                wait_next  = WAIT_BITS'(BIAS_CYCLES - 1);
                ticks_next = TICK_BITS'(TRIM_TICKS);
                bias_next  = 1'b1;
                drive_next = 1'b0;
                timer_next = 1'b0;
            end
        end

        // registers
        // ready is registered from the next state, so it falls on the edge that clears en
        // or changes trim, never one cycle later.
        always_ff @(posedge clk or negedge rst_sync_n)
            if (!rst_sync_n) begin
                en_reg     <= 1'b0;
                trim_reg   <= TRIM_RESET;
                wake_count <= WAKE_BITS'(WAKE_CYCLES);
                phase      <= STARTING;
                wait_count <= WAIT_BITS'(START_CYCLES - 1);
                ticks_left <= TICK_BITS'(POWER_TICKS);
                bias_reg   <= 1'b0;
                drive_reg  <= 1'b0;
                timer_reg  <= 1'b0;
                ready_reg  <= 1'b0;
            end else begin
                en_reg     <= en_next;
                trim_reg   <= trim_next;
                wake_count <= wake_next;
                phase      <= phase_next;
                wait_count <= wait_next;
                ticks_left <= ticks_next;
                bias_reg   <= bias_next;
                drive_reg  <= drive_next;
                timer_reg  <= timer_next;
                ready_reg  <= en_next && phase_next == SETTLED && wake_next == 0;
            end

        assign field_en[field]    = en_reg;
        assign field_trim[field]  = trim_reg;
        assign field_ready[field] = ready_reg;
        assign field_bias[field]  = bias_reg;
        assign field_drive[field] = drive_reg;
        assign field_timer[field] = timer_reg;
    end

    // outputs
    assign en        = field_en[RF];
    assign trim      = field_trim[RF];
    assign ready     = field_ready[RF];
    assign bias      = field_bias[RF];
    assign drive     = field_drive[RF];
    assign timer     = field_timer[RF];
    assign en_syn    = field_en[SYN];
    assign trim_syn  = field_trim[SYN];
    assign ready_syn = field_ready[SYN];
    assign bias_syn  = field_bias[SYN];
    assign drive_syn = field_drive[SYN];
    assign timer_syn = field_timer[SYN];

endmodule
