// =============================================================================
// trimreg_tb.sv  self-checking testbench of trimreg
// =============================================================================
`timescale 1ps/1ps

module trimreg_tb #(
    parameter int PLAIN_MIN_CYCLES  = 100,
    parameter int CORE_TICKS_POWER  = 6,
    parameter int TAP_TICKS_POWER   = 22,
    parameter int CORE_TICKS_DRIVEN = 2,
    parameter int TAP_TICKS_DRIVEN  = 15,
    parameter int CORE_TICKS_PLAIN  = 3,
    parameter int TAP_TICKS_PLAIN   = 0
);

    // =========================================================================
    // Contract, clock and tick model
    // =========================================================================
    localparam longint     START_CYCLES   = 32;
    localparam longint     BIAS_CYCLES    = 32;
    localparam longint     TICK_TIMEOUT   = 16384;
    localparam longint     WAKE_CYCLES    = 1;
    localparam logic [3:0] TRIM_RESET     = 4'd8;
    localparam logic [3:0] FIRST_UNDRIVEN = 4'd13;

    // fields, wdata[5], and the timers of each
    localparam int FIELDS   = 2;
    localparam int RF       = 0;
    localparam int SYN      = 1;
    localparam int TIMERS   = 2;
    localparam int CORE     = 0;
    localparam int TAP      = 1;
    localparam int CHANNELS = FIELDS * TIMERS;

    // kinds of event, and where a sequence under a timeline came from
    localparam int POWER = 0, DRIVEN = 1, PLAIN = 2, KINDS = 3;
    localparam int FROM_RESET = 0, WRITTEN_AFTER_RESET = 1, FROM_WRITE = 2;

    // 32.768 kHz, half period rounded to 1 ps
    localparam longint HALF_PERIOD = 15258789;
    localparam longint PERIOD      = 2 * HALF_PERIOD;
    localparam longint NEAR_EDGE   = 1;
    localparam longint CHECK_DELAY = 1000;

    // tick after its timer rises at each corner (extracted refassist), and its fall after
    // the timer falls
    localparam longint CORE_SLOW = 64'd65_200_000_000;
    localparam longint CORE_TT   = 64'd6_630_000_000;
    localparam longint CORE_FAST = 64'd637_000_000;
    localparam longint TAP_SLOW  = 64'd38_000_000_000;
    localparam longint TAP_TT    = 64'd58_500_000;
    localparam longint TAP_FAST  = 64'd325_000;
    localparam longint TICK_FALL = 64'd2_000_000;

    // tick behaviour of a timer
    localparam int TICK_NORMAL = 0, TICK_NEVER = 1, TICK_STUCK = 2;
    localparam int SLOW = 0, TT = 1, FAST = 2;

    // Fixed seed, so every run draws the same random sequence.
    localparam int RANDOM_SEED       = 20117;
    localparam int RANDOM_OPERATIONS = 300;

    localparam int  LISTED_FAILURES  = 20;
    localparam int  FAILURE_LIMIT    = 200;       // run ends early at this many
    localparam real TIME_LIMIT       = 4000.0;    // s of simulated time
    localparam int  MOST_TICKS       = 32;

    // phases of the model; STARTING and BIASING are RUNNING after reset, before and after bias rises
    localparam int STARTING = 0, BIASING = 1, RUNNING = 2, RELEASING = 3, QUIETING = 4, SETTLED = 5, PHASES = 6;

    // reset states and offsets
    localparam int IN_SEQUENCE = 0, IN_WAKE = 1, IN_READY = 2, EN_LOW = 3;
    localparam int BETWEEN_EDGES = 0, BEFORE_EDGE = 1, AT_EDGE = 2, AFTER_EDGE = 3;

    function automatic int ticks_of(int kind, int which);
        case (kind)
            POWER:   return which == CORE ? CORE_TICKS_POWER  : TAP_TICKS_POWER;
            DRIVEN:  return which == CORE ? CORE_TICKS_DRIVEN : TAP_TICKS_DRIVEN;
            default: return which == CORE ? CORE_TICKS_PLAIN  : TAP_TICKS_PLAIN;
        endcase
    endfunction

    function automatic int kind_of(logic [3:0] code);
        return code < FIRST_UNDRIVEN ? DRIVEN : PLAIN;
    endfunction

    function automatic int channel(int field, int which);
        return TIMERS * field + which;
    endfunction

    function automatic longint tick_time(int which, int corner);
        if (which == CORE) return corner == SLOW ? CORE_SLOW : corner == TT ? CORE_TT : CORE_FAST;
        return corner == SLOW ? TAP_SLOW : corner == TT ? TAP_TT : TAP_FAST;
    endfunction

    // =========================================================================
    // Register under test
    // =========================================================================
    logic                clk = 1'b0;
    logic                rst_n;
    logic                wr;
    logic [5:0]          wdata;
    logic                en, en_syn;
    logic [3:0]          trim, trim_syn;
    logic                ready, ready_syn;
    logic                bias, bias_syn, drive, drive_syn;
    logic                timer, timer_tap, timer_syn, timer_tap_syn;
    logic [CHANNELS-1:0] tick_level = '0;

    trimreg #(
        .PLAIN_MIN_CYCLES  (PLAIN_MIN_CYCLES),
        .CORE_TICKS_POWER  (CORE_TICKS_POWER),
        .TAP_TICKS_POWER   (TAP_TICKS_POWER),
        .CORE_TICKS_DRIVEN (CORE_TICKS_DRIVEN),
        .TAP_TICKS_DRIVEN  (TAP_TICKS_DRIVEN),
        .CORE_TICKS_PLAIN  (CORE_TICKS_PLAIN),
        .TAP_TICKS_PLAIN   (TAP_TICKS_PLAIN)
    ) dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .wr            (wr),
        .wdata         (wdata),
        .en            (en),
        .trim          (trim),
        .ready         (ready),
        .bias          (bias),
        .drive         (drive),
        .timer         (timer),
        .timer_tap     (timer_tap),
        .tick          (tick_level[0]),
        .tick_tap      (tick_level[1]),
        .en_syn        (en_syn),
        .trim_syn      (trim_syn),
        .ready_syn     (ready_syn),
        .bias_syn      (bias_syn),
        .drive_syn     (drive_syn),
        .timer_syn     (timer_syn),
        .timer_tap_syn (timer_tap_syn),
        .tick_syn      (tick_level[2]),
        .tick_tap_syn  (tick_level[3])
    );

    // outputs by field and by channel
    wire [FIELDS-1:0]      out_en    = {en_syn, en};
    wire [FIELDS-1:0][3:0] out_trim  = {trim_syn, trim};
    wire [FIELDS-1:0]      out_ready = {ready_syn, ready};
    wire [FIELDS-1:0]      out_bias  = {bias_syn, bias};
    wire [FIELDS-1:0]      out_drive = {drive_syn, drive};
    wire [CHANNELS-1:0]    out_timer = {timer_tap_syn, timer_syn, timer_tap, timer};

    initial forever begin
        #HALF_PERIOD clk = 1'b1;
        #HALF_PERIOD clk = 1'b0;
    end

    function automatic string field_name(int field);
        return field == RF ? "RF" : "SYN";
    endfunction

    function automatic string timer_name(int which);
        return which == CORE ? "core" : "tap";
    endfunction

    // =========================================================================
    // Time and edges
    // =========================================================================
    // Rising edge k (from 1) is at (2k - 1) HALF_PERIOD, falling edge k at k PERIOD.
    function automatic longint edges_done(longint at);
        return (at + HALF_PERIOD) / PERIOD;
    endfunction

    function automatic longint edge_time(longint edge_index);
        return (2 * edge_index - 1) * HALF_PERIOD;
    endfunction

    function automatic longint now();
        return longint'($time);
    endfunction

    function automatic real seconds(longint at);
        return at * 1e-12;
    endfunction

    // =========================================================================
    // Failure log
    // =========================================================================
    int    failures       = 0;
    int    reset_unknowns = 0;
    int    listed_count   = 0;
    string listed [LISTED_FAILURES];
    string section        = "power-on reset";

    task automatic note(string message);
        if (listed_count < LISTED_FAILURES)
            listed[listed_count] = $sformatf("%14.6f s  %s: %s", seconds(now()), section, message);
        listed_count++;
    endtask

    // A broken register times out every tick, so the run stops at FAILURE_LIMIT to stay short.
    task automatic fail(string message);
        failures++;
        note(message);
        if (failures == FAILURE_LIMIT) begin
            $display("trimreg_tb: stopped after %0d failed checks", FAILURE_LIMIT);
            results();
        end
    endtask

    function automatic logic [1:0] timers_of(int field);
        return {out_timer[channel(field, TAP)], out_timer[channel(field, CORE)]};
    endfunction

    function automatic string outputs_of(int field);
        return $sformatf("en %b trim %0d bias %b drive %b timers %b%b ready %b", out_en[field], out_trim[field],
                         out_bias[field], out_drive[field], out_timer[channel(field, CORE)],
                         out_timer[channel(field, TAP)], out_ready[field]);
    endfunction

    // Each output is tested alone, because Icarus 13.0 can return 1 from $isunknown of a
    // concatenation of known values.
    task automatic check_known(string what);
        bit unknown;
        unknown = 1'b0;
        for (int field = 0; field < FIELDS; field++)
            if ($isunknown(out_en[field]) || $isunknown(out_trim[field]) || $isunknown(out_ready[field]) ||
                $isunknown(out_bias[field]) || $isunknown(out_drive[field]) ||
                $isunknown(out_timer[channel(field, CORE)]) || $isunknown(out_timer[channel(field, TAP)]))
                unknown = 1'b1;
        if (unknown) begin
            reset_unknowns++;
            note($sformatf("%s: RF %s, SYN %s", what, outputs_of(RF), outputs_of(SYN)));
        end
    endtask

    // want_timers is {tap, core}
    task automatic expect_outputs(int field, logic want_en, logic [3:0] want_trim, logic want_bias,
                                  logic want_drive, logic [1:0] want_timers, logic want_ready, string what);
        if ({out_en[field], out_trim[field], out_bias[field], out_drive[field], timers_of(field), out_ready[field]}
            !== {want_en, want_trim, want_bias, want_drive, want_timers, want_ready})
            fail($sformatf("%s %s: %s, contract en %b trim %0d bias %b drive %b timers %b%b ready %b",
                           field_name(field), what, outputs_of(field), want_en, want_trim, want_bias,
                           want_drive, want_timers[0], want_timers[1], want_ready));
    endtask

    task automatic expect_ready(int field, logic want, string what);
        if (out_ready[field] !== want)
            fail($sformatf("%s %s: ready %b, contract %b", field_name(field), what, out_ready[field], want));
    endtask

    // =========================================================================
    // Tick model
    // =========================================================================
    // A tick rises tick_delay after its timer rises, unless the timer falls first, and falls
    // TICK_FALL after the timer falls. TICK_NEVER holds it low and TICK_STUCK keeps it high
    // once risen. Every tick edge is kept 2 ns or more from a clock edge, so that the register
    // and the model sample the same value.
    longint tick_delay [CHANNELS];
    int     tick_mode  [CHANNELS];

    initial
        for (int field = 0; field < FIELDS; field++)
            for (int which = 0; which < TIMERS; which++) begin
                tick_delay[channel(field, which)] = tick_time(which, field == RF ? SLOW : TT);
                tick_mode[channel(field, which)]  = TICK_NORMAL;
            end

    function automatic longint clear_of_edges(longint at);
        longint position;
        position = (at + HALF_PERIOD) % PERIOD;
        if (position < 2 * CHECK_DELAY || position > PERIOD - 2 * CHECK_DELAY)
            return at + 4 * CHECK_DELAY;
        return at;
    endfunction

    // One process for each timer, because Icarus 13.0 hands every fork of a task the last
    // caller's argument.
    for (genvar timer_channel = 0; timer_channel < CHANNELS; timer_channel++) begin : tick_model
        always begin : charge
            longint due;
            wait (out_timer[timer_channel] === 1'b1);
            due = clear_of_edges(now() + tick_delay[timer_channel]);
            fork
                #(due - now());
                wait (out_timer[timer_channel] !== 1'b1);
            join_any
            disable fork;
            if (out_timer[timer_channel] === 1'b1 && tick_mode[timer_channel] != TICK_NEVER)
                tick_level[timer_channel] = 1'b1;
            wait (out_timer[timer_channel] !== 1'b1);
        end

        always @(out_timer[timer_channel]) if (out_timer[timer_channel] !== 1'b1) begin : empty
            #TICK_FALL;
            if (tick_mode[timer_channel] != TICK_STUCK && out_timer[timer_channel] !== 1'b1)
                tick_level[timer_channel] = 1'b0;
        end
    end

    // =========================================================================
    // Reference model of the contract
    // =========================================================================
    // The model steps on every rising edge of clk, from the same inputs as the register,
    // and holds the outputs that the contract gives after that edge.
    logic [FIELDS-1:0]      model_en, model_ready, model_bias, model_drive;
    logic [FIELDS-1:0][3:0] model_trim;
    logic [CHANNELS-1:0]    model_timer;
    logic [2:0]             model_tick_pipe [CHANNELS];
    int                     ticks_left      [CHANNELS];
    longint                 timer_rise      [CHANNELS];
    logic [CHANNELS-1:0]    release_tick;
    int                     model_phase  [FIELDS];
    int                     model_kind   [FIELDS];
    logic [FIELDS-1:0]      after_reset, code_written;
    longint                 wake_edge    [FIELDS];
    longint                 plain_floor  [FIELDS];
    logic [1:0]             model_rst_pipe;
    logic                   released     = 1'b0;
    logic                   checking     = 1'b0;
    longint                 release_edge = 64'sh7FFF_FFFF_FFFF_FFFF;
    longint                 reset_time   = 0;

    // model coverage, by field, and by channel where a timer's own
    int restarts_in         [FIELDS][PHASES];
    int restarts_on_count   [FIELDS][TIMERS];
    int ready_rises_after   [FIELDS][KINDS];
    int undriven_sequences  [FIELDS];
    int drive_rises         [FIELDS];
    int ends_on_floor       [FIELDS];
    int ends_on_plain_floor [FIELDS];
    int ends_past_plain     [FIELDS];
    int ticks_counted       [CHANNELS];
    int timeouts            [CHANNELS];
    int timeouts_tick_high  [CHANNELS];
    int rises_blanked       [CHANNELS];
    int en_only_in_sequence [FIELDS];
    int en_drops_ready      [FIELDS];
    int ready_rises         [FIELDS];

    task automatic model_reset();
        model_en       = '0;
        model_trim     = {FIELDS{TRIM_RESET}};
        model_ready    = '0;
        model_bias     = '0;
        model_drive    = '0;
        model_timer    = '0;
        model_rst_pipe = 2'b00;
        released       = 1'b0;
        release_edge   = 64'sh7FFF_FFFF_FFFF_FFFF;
        for (int field = 0; field < FIELDS; field++) begin
            model_phase[field]  = RUNNING;
            model_kind[field]   = POWER;
            after_reset[field]  = 1'b1;
            code_written[field] = 1'b0;
            wake_edge[field]    = 0;
            plain_floor[field]  = 0;
        end
        for (int index = 0; index < CHANNELS; index++) begin
            model_tick_pipe[index] = 3'b000;
            ticks_left[index]      = 0;
        end
    endtask

    // the release edge raises every timer with a power-on count
    task automatic model_release(longint edge_index);
        released     = 1'b1;
        release_edge = edge_index;
        for (int index = 0; index < CHANNELS; index++) begin
            ticks_left[index]   = ticks_of(POWER, index % TIMERS);
            model_timer[index]  = ticks_left[index] != 0;
            timer_rise[index]   = edge_index;
            release_tick[index] = tick_level[index];
        end
    endtask

    // phase of a field for coverage, with the power-on start split off
    function automatic int phase_seen(int field, longint edge_index);
        if (model_phase[field] != RUNNING || !after_reset[field] || code_written[field]) return model_phase[field];
        if (edge_index <= release_edge + START_CYCLES)                                   return STARTING;
        if (edge_index <= release_edge + START_CYCLES + BIAS_CYCLES)                     return BIASING;
        return RUNNING;
    endfunction

    task automatic model_step(int field, longint edge_index);
        logic       selected, rose, next_en, emptied;
        logic [3:0] next_trim;
        logic [1:0] counted;
        int         index, phase_before;
        phase_before = phase_seen(field, edge_index);
        selected     = wr === 1'b1 && wdata[5] == field;
        next_en      = selected ? wdata[4]   : model_en[field];
        next_trim    = selected ? wdata[3:0] : model_trim[field];

        if (next_en && !model_en[field])
            wake_edge[field] = edge_index;
        if (!next_en && model_ready[field])
            en_drops_ready[field]++;
        if (selected && next_trim == model_trim[field] && next_en != model_en[field] &&
            model_phase[field] != SETTLED)
            en_only_in_sequence[field]++;

        // timers
        // A rise is counted from the third edge after its timer rose, a timeout on TICK_TIMEOUT.
        for (int which = 0; which < TIMERS; which++) begin
            index = channel(field, which);
            rose  = model_tick_pipe[index][1] && !model_tick_pipe[index][2];
            model_tick_pipe[index] = {model_tick_pipe[index][1:0], tick_level[index]};
            counted[which] = model_timer[index] &&
                             (rose && edge_index >= timer_rise[index] + 3 ||
                              edge_index == timer_rise[index] + TICK_TIMEOUT);
            if (model_timer[index] && rose && edge_index < timer_rise[index] + 3)
                rises_blanked[index]++;
            if (counted[which]) begin
                ticks_counted[index]++;
                if (!(rose && edge_index >= timer_rise[index] + 3)) begin
                    timeouts[index]++;
                    if (model_tick_pipe[index][1]) timeouts_tick_high[index]++;
                end
                ticks_left[index]--;
                model_timer[index] = 1'b0;
            end else if (!model_timer[index] && ticks_left[index] > 0) begin
                model_timer[index] = 1'b1;
                timer_rise[index]  = edge_index;
            end
        end

        // power-on steps, then drive from the first core tick after a write
        if (after_reset[field] && edge_index == release_edge + START_CYCLES)
            model_bias[field] = 1'b1;
        if (!code_written[field] && edge_index == release_edge + START_CYCLES + BIAS_CYCLES) begin
            model_drive[field] = model_trim[field] < FIRST_UNDRIVEN;
        end
        if (code_written[field] && counted[CORE])
            model_drive[field] = model_trim[field] < FIRST_UNDRIVEN;

        case (model_phase[field])
            RELEASING: begin
                model_phase[field] = QUIETING;
                model_bias[field]  = 1'b0;
            end
            QUIETING:
                model_phase[field] = SETTLED;
            default: ;
        endcase

        if (next_trim != model_trim[field]) begin
            if (phase_before != SETTLED) restarts_in[field][phase_before]++;
            for (int which = 0; which < TIMERS; which++)
                if (counted[which] && phase_before != SETTLED) restarts_on_count[field][which]++;
            model_kind[field]   = after_reset[field] ? POWER : kind_of(next_trim);
            plain_floor[field]  = kind_of(next_trim) == PLAIN ? edge_index + PLAIN_MIN_CYCLES : 0;
            model_phase[field]  = RUNNING;
            code_written[field] = 1'b1;
            model_bias[field]   = 1'b1;
            model_drive[field]  = 1'b0;
            for (int which = 0; which < TIMERS; which++) begin
                index = channel(field, which);
                model_timer[index] = 1'b0;
                ticks_left[index]  = ticks_of(model_kind[field], which);
            end
            if (next_trim >= FIRST_UNDRIVEN) undriven_sequences[field]++;
        end

        // The power-on floor and the floor of the last code written, if plain, both hold.
        emptied = ticks_left[channel(field, CORE)] == 0 && ticks_left[channel(field, TAP)] == 0;
        if (model_phase[field] == RUNNING && emptied &&
            (!after_reset[field] || edge_index >= release_edge + START_CYCLES + BIAS_CYCLES) &&
            edge_index >= plain_floor[field]) begin
            if (after_reset[field] && edge_index == release_edge + START_CYCLES + BIAS_CYCLES)
                ends_on_floor[field]++;
            if (plain_floor[field] != 0 && edge_index == plain_floor[field] && PLAIN_MIN_CYCLES > 0)
                ends_on_plain_floor[field]++;
            else if (plain_floor[field] != 0)
                ends_past_plain[field]++;
            model_phase[field] = RELEASING;
            model_drive[field] = 1'b0;
        end
        if (model_phase[field] == SETTLED)
            after_reset[field] = 1'b0;

        model_en[field]    = next_en;
        model_trim[field]  = next_trim;
        model_ready[field] = next_en && model_phase[field] == SETTLED && edge_index >= wake_edge[field] + WAKE_CYCLES;
    endtask

    // Release leaves reset on the second rising edge that samples rst_n high (two-flop
    // synchroniser), and the fields step from the edge after it. No release in this bench
    // falls on an edge.
    always @(posedge clk) begin : model_edge
        longint edge_index;
        logic   was_ready [FIELDS];
        logic   was_drive [FIELDS];
        edge_index = edges_done(now());
        if (released)
            for (int field = 0; field < FIELDS; field++) begin
                was_ready[field] = model_ready[field];
                was_drive[field] = model_drive[field];
                model_step(field, edge_index);
                if (model_drive[field] && !was_drive[field]) drive_rises[field]++;
                if (model_ready[field] && !was_ready[field]) begin
                    ready_rises[field]++;
                    ready_rises_after[field][model_kind[field]]++;
                end
            end
        else if (rst_n === 1'b1) begin
            model_rst_pipe = {model_rst_pipe[0], 1'b1};
            if (model_rst_pipe[1]) model_release(edge_index);
        end
    end

    always @(negedge rst_n) begin
        model_reset();
        reset_time = now();
        checking   = 1'b1;
    end

    // scoreboard, after every rising edge and every reset assertion
    task automatic compare(string when);
        for (int field = 0; field < FIELDS; field++)
            if ({out_en[field], out_trim[field], out_bias[field], out_drive[field], timers_of(field), out_ready[field]}
                !== {model_en[field], model_trim[field], model_bias[field], model_drive[field],
                     model_timer[channel(field, TAP)], model_timer[channel(field, CORE)], model_ready[field]})
                fail($sformatf("%s %s: %s, model en %b trim %0d bias %b drive %b timers %b%b ready %b",
                               field_name(field), when, outputs_of(field), model_en[field], model_trim[field],
                               model_bias[field], model_drive[field], model_timer[channel(field, CORE)],
                               model_timer[channel(field, TAP)], model_ready[field]));
    endtask

    always @(posedge clk) if (checking) begin
        #CHECK_DELAY;
        compare("after an edge");
    end

    always @(negedge rst_n) begin
        #CHECK_DELAY;
        compare("after reset asserted");
    end

    // Outputs move only just after a rising edge or when reset is asserted.
    always @(out_en, out_trim, out_ready, out_bias, out_drive, out_timer) if (checking) begin
        if (now() - edge_time(edges_done(now())) >= CHECK_DELAY && rst_n === 1'b1 && now() - reset_time >= CHECK_DELAY)
            fail($sformatf("an output moved between edges: RF %s, SYN %s", outputs_of(RF), outputs_of(SYN)));
    end

    // =========================================================================
    // Drivers
    // =========================================================================
    // Driver tasks start and end on a falling edge of clk, where inputs change. Only the
    // power-on reset starts at time 0.
    int     resets_in [FIELDS][4];
    int     resets_at [4];
    int     writes_beside_ready    [FIELDS];
    int     writes_beside_sequence [FIELDS];
    int     writes                 [FIELDS];
    integer seed                   = RANDOM_SEED;

    task automatic advance_to(longint at);
        if (at < now()) $fatal(1, "trimreg_tb: step back in time to %0d ps", at);
        #(at - now());
    endtask

    task automatic cycles(longint count);
        if (count < 0) $fatal(1, "trimreg_tb: wait of %0d cycles", count);
        #(count * PERIOD);
    endtask

    function automatic longint last_edge();
        return edges_done(now());
    endfunction

    function automatic int model_state(int field);
        if (model_en[field] !== 1'b1)                           return EN_LOW;
        if (model_ready[field] === 1'b1)                        return IN_READY;
        if (model_phase[field] == SETTLED)                      return IN_WAKE;
        return IN_SEQUENCE;
    endfunction

    // A write that changes a field is counted against the state of the other field.
    task automatic write(int field, logic next_en, logic [3:0] next_trim);
        int other;
        other = FIELDS - 1 - field;
        if (next_en !== model_en[field] || next_trim !== model_trim[field]) begin
            if (model_ready[other] === 1'b1)            writes_beside_ready[field]++;
            else if (model_phase[other] != SETTLED)     writes_beside_sequence[field]++;
        end
        writes[field]++;
        wr    = 1'b1;
        wdata = {field == SYN, next_en, next_trim};
        cycles(1);
        wr    = 1'b0;
    endtask

    // tick behaviour, changed on a falling edge
    task automatic set_tick(int field, int which, int mode, longint delay);
        int index;
        index             = channel(field, which);
        tick_mode[index]  = mode;
        tick_delay[index] = delay;
        if (mode == TICK_NORMAL && out_timer[index] !== 1'b1)
            tick_level[index] = 1'b0;
    endtask

    // both timers of a field at one corner
    task automatic set_corner(int field, int corner);
        for (int which = 0; which < TIMERS; which++)
            set_tick(field, which, TICK_NORMAL, tick_time(which, corner));
    endtask

    // Assert rst_n at assert_offset from the next rising edge, hold it over hold_edges more
    // rising edges and release it at release_offset from the last of them. Inputs are unknown
    // while rst_n is low. The task ends on the falling edge after the synchroniser's release
    // edge, or with wait_release = 0 on the first falling edge after rst_n rises.
    task automatic reset_pulse(longint assert_offset, int hold_edges, longint release_offset,
                               bit wait_release = 1'b1);
        longint first_edge, assert_time, release_time, sync_edge;
        first_edge   = edge_time(edges_done(now()) + 1);
        assert_time  = first_edge + assert_offset;
        release_time = first_edge + hold_edges * PERIOD + release_offset;
        if (release_offset == 0 || release_time < assert_time + 2 * CHECK_DELAY)
            $fatal(1, "trimreg_tb: reset released on an edge or too soon after it was asserted");

        advance_to(assert_time);
        for (int field = 0; field < FIELDS; field++)
            resets_in[field][model_state(field)]++;
        resets_at[assert_offset == 0 ? AT_EDGE :
                  assert_offset == -NEAR_EDGE ? BEFORE_EDGE :
                  assert_offset == NEAR_EDGE ? AFTER_EDGE : BETWEEN_EDGES]++;
        rst_n = 1'b0;
        wr    = 1'bx;
        wdata = 6'bx;
        #CHECK_DELAY check_known("after reset asserted");
        expect_reset("while reset is asserted");

        advance_to(release_time);
        rst_n = 1'b1;
        wr    = 1'b0;
        wdata = {1'b0, 1'b0, TRIM_RESET};
        #CHECK_DELAY check_known("after reset released");

        if (wait_release) begin
            sync_edge = edges_done(release_time) + 2;
            advance_to(edge_time(sync_edge) + CHECK_DELAY);
            check_known("after the synchroniser released");
            expect_released("on the release edge");
            advance_to(edge_time(sync_edge) + HALF_PERIOD);
            check_known("one cycle after the synchroniser released");
        end else
            advance_to((release_time / PERIOD + 1) * PERIOD);
    endtask

    task automatic expect_reset(string what);
        for (int field = 0; field < FIELDS; field++)
            expect_outputs(field, 1'b0, TRIM_RESET, 1'b0, 1'b0, 1'b0, 1'b0, what);
    endtask

    // The release edge raises every timer whose power-on count is not 0.
    task automatic expect_released(string what);
        for (int field = 0; field < FIELDS; field++)
            expect_outputs(field, 1'b0, TRIM_RESET, 1'b0, 1'b0, {TAP_TICKS_POWER != 0, CORE_TICKS_POWER != 0},
                           1'b0, what);
    endtask

    function automatic int random_below(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // =========================================================================
    // Timeline of one sequence
    // =========================================================================
    // Works out every edge of one sequence that no write or reset disturbs from the tick
    // model alone, then checks the field's outputs on every edge from the call to the
    // settled edge against it. event_edge is the release edge after reset and the write's
    // edge otherwise. A timer rises on the release edge or one edge after the write, and
    // again one edge after each counted tick. A tick that rises while its timer is high is
    // first sampled on the next edge S and counted on S + 2, or by timeout TICK_TIMEOUT
    // after the timer rose. The synchroniser leaves reset low, so a tick high at release
    // counts as first sampled on the edge after it. A plain code ends no earlier than
    // PLAIN_MIN_CYCLES after event_edge, and a code written during the power-on sequence no
    // earlier than the power-on floor as well. It prints each edge as an offset from
    // event_edge and returns on the falling edge after ready can rise.
    // Arrays of a field's timeline are kept here, because Icarus 13.0 shares the arrays of an
    // automatic task between the two timelines that run at once.
    longint timeline_rises  [FIELDS][TIMERS][MOST_TICKS];
    longint timeline_counts [FIELDS][TIMERS][MOST_TICKS];
    int     timeline_wanted [FIELDS][TIMERS];
    int     timeline_at     [FIELDS][TIMERS];

    task automatic expect_timeline(int field, longint event_edge, int origin, string what);
        longint     rise, due, counted, sampled, finish, drive_edge, bias_edge, floor_edge, edge_index;
        logic       high, want_drive, want_bias, want_ready;
        logic [1:0] want_timers;
        logic [3:0] code;
        int         index, kind;
        string      offsets, drive_text;
        code       = out_trim[field];
        kind       = origin == FROM_WRITE ? kind_of(code) : POWER;
        floor_edge = origin == FROM_WRITE ? event_edge : release_edge + START_CYCLES + BIAS_CYCLES;
        if (origin != FROM_RESET && code >= FIRST_UNDRIVEN && event_edge + PLAIN_MIN_CYCLES > floor_edge)
            floor_edge = event_edge + PLAIN_MIN_CYCLES;
        offsets    = "";

        // edges from the tick model
        finish = floor_edge;
        for (int which = 0; which < TIMERS; which++) begin
            index         = channel(field, which);
            timeline_wanted[field][which] = ticks_of(kind, which);
            if (timeline_wanted[field][which] >= MOST_TICKS) $fatal(1, "trimreg_tb: %0d ticks are too many", timeline_wanted[field][which]);
            rise = origin == FROM_RESET ? event_edge : event_edge + 1;
            high = origin == FROM_RESET ? 1'b0 : tick_mode[index] == TICK_STUCK && tick_level[index] === 1'b1;
            offsets = {offsets, $sformatf(" %s", timer_name(which))};
            for (int tick_index = 0; tick_index < timeline_wanted[field][which]; tick_index++) begin
                if (origin == FROM_RESET && tick_index == 0 && release_tick[index] === 1'b1)
                    sampled = rise + 1;
                else if (high || tick_mode[index] == TICK_NEVER)
                    sampled = rise + TICK_TIMEOUT;
                else begin
                    due     = clear_of_edges(edge_time(rise) + tick_delay[index]);
                    sampled = edges_done(due) + 1;
                end
                counted = sampled + 2 <= rise + TICK_TIMEOUT ? sampled + 2 : rise + TICK_TIMEOUT;
                if (tick_mode[index] == TICK_STUCK && sampled < counted + 1) high = 1'b1;
                timeline_rises[field][which][tick_index]  = rise;
                timeline_counts[field][which][tick_index] = counted;
                offsets = {offsets, $sformatf(" +%0d/+%0d%s", rise - event_edge, counted - event_edge,
                                              counted == rise + TICK_TIMEOUT ? "t" : "")};
                rise = counted + 1;
            end
            if (timeline_wanted[field][which] > 0 && timeline_counts[field][which][timeline_wanted[field][which] - 1] > finish)
                finish = timeline_counts[field][which][timeline_wanted[field][which] - 1];
        end

        bias_edge  = origin == FROM_RESET ? release_edge + START_CYCLES : event_edge;
        drive_edge = origin == FROM_RESET ? release_edge + START_CYCLES + BIAS_CYCLES :
                     timeline_wanted[field][CORE] > 0     ? timeline_counts[field][CORE][0] : finish;
        if (code >= FIRST_UNDRIVEN || drive_edge >= finish) drive_edge = finish;

        // every edge from the call on
        // The expected timers follow one interval of each at a time, and a message is made
        // only for a mismatch, because both run on every edge of a long sequence.
        for (int which = 0; which < TIMERS; which++) timeline_at[field][which] = 0;
        while (last_edge() < event_edge) cycles(1);
        while (last_edge() <= finish + 2) begin
            edge_index  = last_edge();
            want_bias   = edge_index >= bias_edge && edge_index <= finish;
            want_drive  = edge_index >= drive_edge && edge_index < finish;
            want_timers = '0;
            for (int which = 0; which < TIMERS; which++) begin
                while (timeline_at[field][which] < timeline_wanted[field][which] &&
                       edge_index >= timeline_counts[field][which][timeline_at[field][which]])
                    timeline_at[field][which]++;
                want_timers[which] = timeline_at[field][which] < timeline_wanted[field][which] &&
                                     edge_index >= timeline_rises[field][which][timeline_at[field][which]];
            end
            want_ready  = edge_index == finish + 2 && out_en[field] === 1'b1 &&
                          edge_index >= wake_edge[field] + WAKE_CYCLES;
            if ({out_trim[field], out_bias[field], out_drive[field], timers_of(field), out_ready[field]} !==
                {code, want_bias, want_drive, want_timers, want_ready})
                expect_outputs(field, out_en[field], code, want_bias, want_drive, want_timers, want_ready,
                               $sformatf("%s, edge +%0d", what, edge_index - event_edge));
            if (edge_index == finish + 2) break;
            cycles(1);
        end

        drive_text = "none";
        if (drive_edge < finish) drive_text = $sformatf("+%0d", drive_edge - event_edge);
        $display("trimreg_tb: %s %s, code %0d:%s, bias +%0d, drive %s, floor +%0d, end +%0d, bias falls +%0d, settled +%0d",
                 field_name(field), what, code, offsets, bias_edge - event_edge, drive_text, floor_edge - event_edge,
                 finish - event_edge, finish + 1 - event_edge, finish + 2 - event_edge);
        cycles(1);
    endtask

    // both fields through sequences that start on known edges
    task automatic expect_timelines(longint rf_event, int rf_origin, longint syn_event, int syn_origin, string what);
        fork
            expect_timeline(RF, rf_event, rf_origin, what);
            expect_timeline(SYN, syn_event, syn_origin, what);
        join
    endtask

    // until the model's field is settled, bounded by the longest sequence
    task automatic wait_settled(int field);
        longint limit;
        limit = last_edge() + START_CYCLES + BIAS_CYCLES + MOST_TICKS * (TICK_TIMEOUT + 1) + 8;
        while (model_phase[field] != SETTLED && last_edge() < limit) cycles(1);
        if (model_phase[field] != SETTLED) $fatal(1, "trimreg_tb: %s never settled", field_name(field));
        cycles(1);
    endtask

    task automatic wait_phase(int field, int phase);
        longint limit;
        limit = last_edge() + START_CYCLES + BIAS_CYCLES + MOST_TICKS * (TICK_TIMEOUT + 1) + 8;
        while (model_phase[field] != phase && last_edge() < limit) cycles(1);
        if (model_phase[field] != phase) $fatal(1, "trimreg_tb: %s never reached phase %0d", field_name(field), phase);
    endtask

    // until the model counts a tick of one timer on the coming edge, or the field settles
    task automatic wait_count_due(int field, int which);
        int index;
        index = channel(field, which);
        while (model_phase[field] == RUNNING &&
               !(model_timer[index] && (model_tick_pipe[index][1] && !model_tick_pipe[index][2] &&
                                        last_edge() + 1 >= timer_rise[index] + 3 ||
                                        last_edge() + 1 == timer_rise[index] + TICK_TIMEOUT)))
            cycles(1);
    endtask

    // =========================================================================
    // Directed sequences
    // =========================================================================
    // RF takes the slow ticks and SYN the typical ones unless a sequence says otherwise.
    task automatic default_corners();
        set_corner(RF, SLOW);
        set_corner(SYN, TT);
    endtask

    task automatic power_on();
        // from the unknown state at time 0, rst_n asserted 1 ns in, between edges
        rst_n = 1'bx;
        wr    = 1'bx;
        wdata = 6'bx;
        reset_pulse(1000 - HALF_PERIOD, 2, -HALF_PERIOD / 2);
        write(RF, 1'b1, TRIM_RESET);
        expect_outputs(SYN, 1'b0, TRIM_RESET, 1'b0, 1'b0, {TAP_TICKS_POWER != 0, CORE_TICKS_POWER != 0}, 1'b0,
                       "SYN beside the RF en write after power-on");
        write(SYN, 1'b1, TRIM_RESET);
        expect_timelines(release_edge, FROM_RESET, release_edge, FROM_RESET, "power-on");
        wait_settled(RF);
        wait_settled(SYN);
        expect_outputs(RF, 1'b1, TRIM_RESET, 1'b0, 1'b0, 2'b00, 1'b1, "ready after power-on");
        expect_outputs(SYN, 1'b1, TRIM_RESET, 1'b0, 1'b0, 2'b00, 1'b1, "ready after power-on");
    endtask

    // One field through its contract. The other field is left ready at its own code, and
    // every write here must leave it so.
    task automatic one_field(int field);
        longint     event_edge;
        int         other;
        logic [3:0] other_trim;
        other      = FIELDS - 1 - field;
        other_trim = model_trim[other];
        section    = {field_name(field), " trim steps"};
        expect_outputs(other, 1'b1, other_trim, 1'b0, 1'b0, 2'b00, 1'b1, "other field ready at the start");

        write(field, 1'b1, 4'd3);
        expect_outputs(other, 1'b1, other_trim, 1'b0, 1'b0, 2'b00, 1'b1, "other field through a downward step");
        expect_timeline(field, last_edge(), FROM_WRITE, "code 8 -> 3, driven");
        write(field, 1'b1, 4'd14);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 3 -> 14, plain");
        set_corner(field, FAST);
        write(field, 1'b1, 4'd12);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 14 -> 12, fast ticks");
        write(field, 1'b1, 4'd15);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 12 -> 15, fast ticks");
        set_corner(field, TT);
        write(field, 1'b1, 4'd0);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 15 -> 0, typical ticks");
        set_tick(field, CORE, TICK_NORMAL, CORE_SLOW);
        set_tick(field, TAP, TICK_NORMAL, TAP_FAST);
        write(field, 1'b1, 4'd12);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 0 -> 12, slow core and fast tap");
        set_tick(field, CORE, TICK_NORMAL, CORE_FAST);
        set_tick(field, TAP, TICK_NORMAL, TAP_SLOW);
        write(field, 1'b1, 4'd11);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 12 -> 11, fast core and slow tap");
        default_corners();
        write(field, 1'b1, 4'd12);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 11 -> 12");

        section = {field_name(field), " same trim and en while ready"};
        write(field, 1'b1, 4'd12);
        expect_outputs(field, 1'b1, 4'd12, 1'b0, 1'b0, 2'b00, 1'b1, "same trim");
        write(field, 1'b0, 4'd12);
        expect_outputs(field, 1'b0, 4'd12, 1'b0, 1'b0, 2'b00, 1'b0, "ready falls on the edge en falls");
        expect_outputs(other, 1'b1, other_trim, 1'b0, 1'b0, 2'b00, 1'b1, "other field while en falls");
        cycles(3);
        write(field, 1'b1, 4'd12);
        expect_outputs(field, 1'b1, 4'd12, 1'b0, 1'b0, 2'b00, 1'b0, "ready low on the edge en rises");
        cycles(WAKE_CYCLES);
        expect_outputs(field, 1'b1, 4'd12, 1'b0, 1'b0, 2'b00, 1'b1, "ready after WAKE_CYCLES");

        section = {field_name(field), " en written during a sequence"};
        write(field, 1'b1, 4'd5);
        event_edge = last_edge();
        cycles(10);
        write(field, 1'b0, 4'd5);
        cycles(3);
        write(field, 1'b1, 4'd5);
        expect_timeline(field, event_edge, FROM_WRITE, "code 12 -> 5, en toggled while timing");
        write(field, 1'b1, 4'd14);
        event_edge = last_edge();
        cycles(50);
        write(field, 1'b0, 4'd14);
        expect_timeline(field, event_edge, FROM_WRITE, "code 5 -> 14, en low while timing");
        expect_ready(field, 1'b0, "en low at the end of the sequence");
        write(field, 1'b1, 4'd14);
        expect_ready(field, 1'b0, "en rises after the sequence");
        cycles(WAKE_CYCLES);
        expect_ready(field, 1'b1, "ready WAKE_CYCLES after en rises");

        section = {field_name(field), " restarts"};
        write(field, 1'b1, 4'd9);
        cycles(30);
        write(field, 1'b1, 4'd10);
        expect_outputs(field, 1'b1, 4'd10, 1'b1, 1'b0, 2'b00, 1'b0, "restart while both timers run");
        expect_timeline(field, last_edge(), FROM_WRITE, "code 9 -> 10 while timing");
        write(field, 1'b1, 4'd1);
        wait_count_due(field, CORE);
        write(field, 1'b1, 4'd2);
        expect_outputs(field, 1'b1, 4'd2, 1'b1, 1'b0, 2'b00, 1'b0, "restart on the edge of the first core tick");
        wait_count_due(field, TAP);
        write(field, 1'b1, 4'd13);
        expect_outputs(field, 1'b1, 4'd13, 1'b1, 1'b0, 2'b00, 1'b0, "restart on the edge of a tap tick");
        expect_timeline(field, last_edge(), FROM_WRITE, "code 2 -> 13 on a tap tick");
        write(field, 1'b1, 4'd4);
        wait_phase(field, RELEASING);
        write(field, 1'b1, 4'd6);
        expect_outputs(field, 1'b1, 4'd6, 1'b1, 1'b0, 2'b00, 1'b0, "restart on the edge bias falls");
        wait_phase(field, QUIETING);
        write(field, 1'b1, 4'd7);
        expect_outputs(field, 1'b1, 4'd7, 1'b1, 1'b0, 2'b00, 1'b0, "restart on the edge of settling");
        while (!(model_phase[field] == RUNNING &&
                 ticks_left[channel(field, TAP)] + ticks_left[channel(field, CORE)] == 1))
            cycles(1);
        wait_count_due(field, ticks_left[channel(field, CORE)] == 1 ? CORE : TAP);
        write(field, 1'b1, 4'd14);
        expect_outputs(field, 1'b1, 4'd14, 1'b1, 1'b0, 2'b00, 1'b0, "restart on the edge of the last tick");
        expect_timeline(field, last_edge(), FROM_WRITE, "code 7 -> 14 on the last tick");
        expect_outputs(other, 1'b1, other_trim, 1'b0, 1'b0, 2'b00, 1'b1, "other field through the restarts");

        section = {field_name(field), " missing and stuck ticks"};
        set_tick(field, CORE, TICK_NEVER, CORE_TT);
        write(field, 1'b1, 4'd4);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 14 -> 4, no core tick");
        set_tick(field, CORE, TICK_NORMAL, CORE_TT);
        set_tick(field, TAP, TICK_NEVER, TAP_TT);
        write(field, 1'b1, 4'd3);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 4 -> 3, no tap tick");
        set_tick(field, TAP, TICK_STUCK, TAP_FAST);
        write(field, 1'b1, 4'd11);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 3 -> 11, tap tick stuck high after the first");
        write(field, 1'b1, 4'd8);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 11 -> 8, tap tick high throughout");
        set_tick(field, TAP, TICK_NORMAL, TAP_TT);
        set_tick(field, CORE, TICK_STUCK, CORE_FAST);
        write(field, 1'b1, 4'd15);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 8 -> 15, core tick stuck high after the first");
        default_corners();
        expect_outputs(other, 1'b1, other_trim, 1'b0, 1'b0, 2'b00, 1'b1, "other field at the end");
    endtask

    // Plain writes whose counts end before and after the floor, and a plain sequence restarted
    // by a plain and by a driven write. At the fast ticks the three core ticks of a plain write
    // end near +72 and the fifteen tap ticks of a driven write near +60, both inside the floor.
    task automatic plain_floors(int field);
        section = {field_name(field), " plain floor"};
        set_corner(field, FAST);
        write(field, 1'b1, 4'd13);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 13, counts end before the floor");
        set_corner(field, TT);
        write(field, 1'b1, 4'd14);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 13 -> 14, counts end after the floor");
        set_corner(field, FAST);
        write(field, 1'b1, 4'd15);
        cycles(40);
        write(field, 1'b1, 4'd13);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 15 -> 13, 41 edges into a plain sequence");
        write(field, 1'b1, 4'd14);
        cycles(20);
        write(field, 1'b1, 4'd2);
        expect_timeline(field, last_edge(), FROM_WRITE, "code 14 -> 2, 21 edges into a plain sequence");
        default_corners();
    endtask

    // Writes to the two fields on neighbouring edges, so that a sequence started or a ready
    // cleared in the wrong field moves an edge by one or drops a ready that must stay.
    task automatic two_fields();
        longint first_edge;

        section = "sequences of the two fields";
        write(RF, 1'b1, 4'd5);
        first_edge = last_edge();
        write(SYN, 1'b1, 4'd10);
        expect_timelines(first_edge, FROM_WRITE, first_edge + 1, FROM_WRITE, "written on neighbouring edges");
        wait_settled(RF);
        wait_settled(SYN);

        section = "one field in its sequence while the other is written";
        write(SYN, 1'b1, 4'd14);
        first_edge = last_edge();
        fork
            expect_timeline(SYN, first_edge, FROM_WRITE, "code 10 -> 14 through RF writes");
            begin
                cycles(40);
                write(RF, 1'b1, 4'd5);
                write(RF, 1'b0, 4'd5);
                expect_outputs(RF, 1'b0, 4'd5, 1'b0, 1'b0, 2'b00, 1'b0, "RF en low while SYN is timing");
                write(RF, 1'b1, 4'd5);
                cycles(WAKE_CYCLES);
                expect_outputs(RF, 1'b1, 4'd5, 1'b0, 1'b0, 2'b00, 1'b1, "RF ready after its wake");
                cycles(100);
                write(RF, 1'b1, 4'd6);
                expect_timeline(RF, last_edge(), FROM_WRITE, "code 5 -> 6 while SYN is timing");
            end
        join
        wait_settled(SYN);
        wait_settled(RF);

        section = "en dropped on one field while both are ready";
        write(RF, 1'b0, 4'd6);
        expect_outputs(RF, 1'b0, 4'd6, 1'b0, 1'b0, 2'b00, 1'b0, "RF en low");
        expect_outputs(SYN, 1'b1, 4'd14, 1'b0, 1'b0, 2'b00, 1'b1, "SYN while RF en falls");
        write(SYN, 1'b0, 4'd14);
        expect_outputs(SYN, 1'b0, 4'd14, 1'b0, 1'b0, 2'b00, 1'b0, "SYN en low");
        write(SYN, 1'b1, 4'd14);
        cycles(WAKE_CYCLES);
        expect_outputs(SYN, 1'b1, 4'd14, 1'b0, 1'b0, 2'b00, 1'b1, "SYN ready after its wake");
        expect_outputs(RF, 1'b0, 4'd6, 1'b0, 1'b0, 2'b00, 1'b0, "RF still off");
        write(RF, 1'b1, 4'd6);
        cycles(WAKE_CYCLES);
        expect_outputs(RF, 1'b1, 4'd6, 1'b0, 1'b0, 2'b00, 1'b1, "RF ready after its wake");

        section = "trim step on a field with en low";
        write(SYN, 1'b0, 4'd0);
        first_edge = last_edge();
        expect_outputs(RF, 1'b1, 4'd6, 1'b0, 1'b0, 2'b00, 1'b1, "RF through a SYN step with en low");
        expect_timeline(SYN, first_edge, FROM_WRITE, "code 14 -> 0 with en low");
        write(SYN, 1'b1, 4'd0);
        cycles(WAKE_CYCLES);
        expect_ready(SYN, 1'b1, "SYN ready after its wake");
    endtask

    task automatic resets();
        longint write_edge;

        section = "reset during a sequence";
        write(RF, 1'b1, 4'd4);
        write(SYN, 1'b1, 4'd1);
        cycles(200);
        reset_pulse(-HALF_PERIOD / 2, 2, -NEAR_EDGE);
        write(RF, 1'b1, TRIM_RESET);
        write(SYN, 1'b1, TRIM_RESET);
        expect_timelines(release_edge, FROM_RESET, release_edge, FROM_RESET, "after a release just before an edge");
        wait_settled(RF);

        section = "reset while ready";
        reset_pulse(0, 1, NEAR_EDGE);
        write(SYN, 1'b1, TRIM_RESET);
        write(RF, 1'b1, TRIM_RESET);
        wait_settled(RF);
        wait_settled(SYN);

        section = "reset during the wake count";
        write(RF, 1'b0, TRIM_RESET);
        write(RF, 1'b1, TRIM_RESET);
        reset_pulse(-NEAR_EDGE, 1, HALF_PERIOD / 2);
        write(SYN, 1'b1, TRIM_RESET);
        wait_settled(SYN);
        write(SYN, 1'b0, TRIM_RESET);
        write(SYN, 1'b1, TRIM_RESET);
        reset_pulse(-HALF_PERIOD / 2, 1, HALF_PERIOD / 2);

        section = "reset with en low";
        write(RF, 1'b0, 4'd11);
        write(SYN, 1'b0, 4'd6);
        cycles(3);
        reset_pulse(NEAR_EDGE, 3, HALF_PERIOD / 3);
        reset_pulse(-HALF_PERIOD / 2, 0, -HALF_PERIOD / 4);

        section = "writes on the synchroniser edges";
        reset_pulse(HALF_PERIOD / 4, 1, HALF_PERIOD / 2, 1'b0);
        write(RF, 1'b1, 4'd3);
        expect_reset("RF write on the first edge after release");
        reset_pulse(HALF_PERIOD / 4, 1, HALF_PERIOD / 2, 1'b0);
        write(SYN, 1'b1, 4'd3);
        expect_reset("SYN write on the first edge after release");
        reset_pulse(-HALF_PERIOD / 3, 0, -HALF_PERIOD / 5, 1'b0);
        write(SYN, 1'b1, 4'd3);
        expect_released("SYN write on the release edge");

        // A code written during the power-on sequence restarts it with the power-on counts.
        section = "writes during the power-on sequence";
        write(RF, 1'b1, 4'd3);
        write_edge = last_edge();
        expect_outputs(RF, 1'b1, 4'd3, 1'b1, 1'b0, 2'b00, 1'b0, "first write after the release edge");
        write(SYN, 1'b1, 4'd14);
        expect_timelines(write_edge, WRITTEN_AFTER_RESET, write_edge + 1, WRITTEN_AFTER_RESET,
                         "codes written before bias rises");
        wait_settled(RF);
        wait_settled(SYN);
        reset_pulse(-HALF_PERIOD / 2, 1, HALF_PERIOD / 2);
        set_corner(RF, FAST);
        set_corner(SYN, FAST);
        cycles(START_CYCLES + 4);
        write(RF, 1'b1, 4'd13);
        write_edge = last_edge();
        cycles(START_CYCLES + BIAS_CYCLES - 10);
        write(SYN, 1'b1, 4'd2);
        // With short counts SYN can have settled before its write, which then starts a plain
        // sequence, so the origin is taken from the model.
        fork
            expect_timeline(RF, write_edge, WRITTEN_AFTER_RESET, "code 13 written while the follower settles");
            expect_timeline(SYN, last_edge(), model_kind[SYN] == POWER ? WRITTEN_AFTER_RESET : FROM_WRITE,
                            "code 2 written after drive rose");
        join
        wait_settled(RF);
        wait_settled(SYN);

        // RF takes the fast tap time on both timers, so that its power-on counts end before
        // the plain floor, and SYN the fast ticks, whose counts end after it.
        section = "plain writes during the power-on sequence";
        set_tick(RF, CORE, TICK_NORMAL, TAP_FAST);
        set_tick(RF, TAP, TICK_NORMAL, TAP_FAST);
        reset_pulse(-HALF_PERIOD / 2, 1, HALF_PERIOD / 2);
        cycles(10);
        write(RF, 1'b1, 4'd15);
        write_edge = last_edge();
        write(SYN, 1'b1, 4'd14);
        expect_timelines(write_edge, WRITTEN_AFTER_RESET, write_edge + 1, WRITTEN_AFTER_RESET,
                         "plain codes written before bias rises");
        wait_settled(RF);
        wait_settled(SYN);
        default_corners();

        section = "power-on at the fast ticks";
        set_corner(RF, FAST);
        set_corner(SYN, FAST);
        reset_pulse(-HALF_PERIOD / 2, 1, HALF_PERIOD / 2);
        write(RF, 1'b1, TRIM_RESET);
        write(SYN, 1'b1, TRIM_RESET);
        expect_timelines(release_edge, FROM_RESET, release_edge, FROM_RESET, "power-on at the fast ticks");
        wait_settled(RF);
        wait_settled(SYN);
        default_corners();

        section = "power-on with the ticks missing";
        set_tick(RF, CORE, TICK_NEVER, CORE_SLOW);
        set_tick(RF, TAP, TICK_STUCK, TAP_SLOW);
        tick_level[channel(RF, TAP)] = 1'b1;
        set_tick(SYN, CORE, TICK_STUCK, CORE_TT);
        tick_level[channel(SYN, CORE)] = 1'b1;
        set_tick(SYN, TAP, TICK_NEVER, TAP_TT);
        reset_pulse(-HALF_PERIOD / 2, 1, HALF_PERIOD / 2);
        write(RF, 1'b1, TRIM_RESET);
        write(SYN, 1'b1, TRIM_RESET);
        expect_timelines(release_edge, FROM_RESET, release_edge, FROM_RESET, "no tick and tick high throughout");
        default_corners();
        cycles(2);
        expect_ready(RF, 1'b1, "ready after the timeouts");
        expect_ready(SYN, 1'b1, "ready after the timeouts");
    endtask

    // =========================================================================
    // Random sequence
    // =========================================================================
    // Gaps are mostly a few cycles, some reach into the timers' counts and some run until
    // both fields are settled. Tick delays cover the three corners of each timer and some
    // near the timeout, with a few missing or stuck ticks.
    task automatic random_gap();
        int pick;
        pick = random_below(100);
        if (pick < 55)      cycles(random_below(5));
        else if (pick < 70) cycles(5 + random_below(100));
        else if (pick < 88) cycles(100 + random_below(3000));
        else begin
            wait_settled(RF);
            wait_settled(SYN);
            cycles(random_below(4));
        end
    endtask

    task automatic random_tick(int field, int which);
        int     pick;
        longint fastest, slowest;
        pick    = random_below(100);
        fastest = tick_time(which, FAST);
        slowest = tick_time(which, SLOW);
        if (pick < 50)
            set_tick(field, which, TICK_NORMAL, tick_time(which, random_below(3)));
        else if (pick < 88)
            set_tick(field, which, TICK_NORMAL, fastest + longint'(random_below(1000)) * ((slowest - fastest) / 1000));
        else if (pick < 93)
            set_tick(field, which, TICK_NORMAL, (TICK_TIMEOUT - 4 + random_below(8)) * PERIOD + random_below(PERIOD));
        else if (pick < 96)
            set_tick(field, which, TICK_NEVER, tick_time(which, TT));
        else
            set_tick(field, which, TICK_STUCK, fastest);
    endtask

    task automatic random_reset();
        longint assert_offset, release_offset;
        int     hold_edges;
        case (random_below(4))
            BETWEEN_EDGES: assert_offset = -HALF_PERIOD / 2 + random_below(HALF_PERIOD / 2);
            BEFORE_EDGE:   assert_offset = -NEAR_EDGE;
            AT_EDGE:       assert_offset = 0;
            default:       assert_offset = NEAR_EDGE;
        endcase
        hold_edges = random_below(4);
        case (random_below(3))
            0:       release_offset = -NEAR_EDGE;
            1:       release_offset = NEAR_EDGE;
            default: release_offset = HALF_PERIOD / 8 + random_below(HALF_PERIOD / 2);
        endcase
        if (hold_edges == 0) begin
            assert_offset  = -HALF_PERIOD / 2 + random_below(HALF_PERIOD / 4);
            release_offset = assert_offset + 2 * CHECK_DELAY + random_below(HALF_PERIOD / 4);
        end
        reset_pulse(assert_offset, hold_edges, release_offset, random_below(2));
    endtask

    task automatic random_sequence();
        int pick, field;
        section = "random sequence";
        for (int operation = 0; operation < RANDOM_OPERATIONS; operation++) begin
            if (operation % 100 == 0)
                $display("trimreg_tb: random operation %0d at %.1f s", operation, seconds(now()));
            random_gap();
            pick  = random_below(100);
            field = random_below(FIELDS);
            if (pick < 35)
                write(field, random_below(4) != 0,
                      random_below(3) == 0 ? model_trim[field] : 4'(random_below(16)));
            else if (pick < 50)
                write(field, !model_en[field], model_trim[field]);
            else if (pick < 60)
                repeat (2 + random_below(3)) begin
                    field = random_below(FIELDS);
                    write(field, random_below(4) != 0,
                          random_below(2) == 0 ? model_trim[field] : 4'(random_below(16)));
                end
            else if (pick < 70)
                write(field, 1'b1, model_trim[field]);
            else if (pick < 85)
                write(field, model_en[field], 4'(random_below(16)));
            else if (pick < 95)
                random_tick(field, random_below(TIMERS));
            else
                random_reset();
        end
        set_corner(RF, TT);
        set_corner(SYN, TT);
        wait_settled(RF);
        wait_settled(SYN);
        cycles(4);
    endtask

    // =========================================================================
    // Coverage and results
    // =========================================================================
    task automatic results();
        int index;
        for (int field = 0; field < FIELDS; field++) begin
            $display("trimreg_tb: %s: %0d writes, %0d ready rises (%0d after power-on, %0d after a driven write, %0d after a plain write)",
                     field_name(field), writes[field], ready_rises[field], ready_rises_after[field][POWER],
                     ready_rises_after[field][DRIVEN], ready_rises_after[field][PLAIN]);
            $display("trimreg_tb: %s: drive rises %0d, sequences at codes 13 to 15 %0d, ends on the power-on floor %0d, on the plain floor %0d, after it %0d",
                     field_name(field), drive_rises[field], undriven_sequences[field], ends_on_floor[field],
                     ends_on_plain_floor[field], ends_past_plain[field]);
            for (int which = 0; which < TIMERS; which++) begin
                index = channel(field, which);
                $display("trimreg_tb: %s %s timer: ticks counted %0d, %0d of them by timeout (%0d with tick high), rises inside the blanking %0d",
                         field_name(field), timer_name(which), ticks_counted[index], timeouts[index],
                         timeouts_tick_high[index], rises_blanked[index]);
            end
            $display("trimreg_tb: %s: restarts in start %0d, follower %0d, timing %0d, releasing %0d, quieting %0d; on a core tick %0d, on a tap tick %0d",
                     field_name(field), restarts_in[field][STARTING], restarts_in[field][BIASING],
                     restarts_in[field][RUNNING], restarts_in[field][RELEASING], restarts_in[field][QUIETING],
                     restarts_on_count[field][CORE], restarts_on_count[field][TAP]);
            $display("trimreg_tb: %s: en written during a sequence %0d, en dropped while ready %0d",
                     field_name(field), en_only_in_sequence[field], en_drops_ready[field]);
            $display("trimreg_tb: %s: resets in a sequence %0d, wake %0d, ready %0d, en low %0d", field_name(field),
                     resets_in[field][IN_SEQUENCE], resets_in[field][IN_WAKE], resets_in[field][IN_READY],
                     resets_in[field][EN_LOW]);
            $display("trimreg_tb: %s: writes while the other field is ready %0d, in a sequence %0d", field_name(field),
                     writes_beside_ready[field], writes_beside_sequence[field]);
        end
        $display("trimreg_tb: resets asserted between edges %0d, before %0d, at %0d, after %0d",
                 resets_at[BETWEEN_EDGES], resets_at[BEFORE_EDGE], resets_at[AT_EDGE], resets_at[AFTER_EDGE]);
        $display("trimreg_tb: ticks power-on %0d/%0d, driven %0d/%0d, plain %0d/%0d (core/tap), plain floor %0d",
                 CORE_TICKS_POWER, TAP_TICKS_POWER, CORE_TICKS_DRIVEN, TAP_TICKS_DRIVEN, CORE_TICKS_PLAIN,
                 TAP_TICKS_PLAIN, PLAIN_MIN_CYCLES);
        $display("trimreg_tb: seed %0d, simulated %.1f s", RANDOM_SEED, seconds(now()));
        if (listed_count == 0)
            $display("trimreg_tb: no check failed");
        else begin
            $display("trimreg_tb: failed checks, the first %0d of %0d",
                     listed_count < LISTED_FAILURES ? listed_count : LISTED_FAILURES, listed_count);
            for (int line = 0; line < listed_count && line < LISTED_FAILURES; line++)
                $display("  %s", listed[line]);
        end
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("trimreg_tb: end of run");
        $finish;
    endtask

    task automatic require(int count, string what);
        if (count == 0) fail({"not exercised: ", what});
    endtask

    initial begin
        #(TIME_LIMIT * 1e12);
        $fatal(1, "trimreg_tb: no end after %.0f s of simulated time", TIME_LIMIT);
    end

    // Coverage that a count of 0 rules out is not asked for.
    int index_of;

    initial begin
        power_on();
        one_field(RF);
        one_field(SYN);
        plain_floors(RF);
        plain_floors(SYN);
        two_fields();
        resets();
        random_sequence();

        section = "coverage";
        for (int field = 0; field < FIELDS; field++) begin
            string name;
            name = field_name(field);
            require(resets_in[field][IN_SEQUENCE], {name, " reset during a sequence"});
            require(resets_in[field][IN_WAKE], {name, " reset during the wake count"});
            require(resets_in[field][IN_READY], {name, " reset while ready"});
            require(resets_in[field][EN_LOW], {name, " reset with en low"});
            for (int phase = STARTING; phase < SETTLED; phase++)
                require(restarts_in[field][phase], $sformatf("%s code written in phase %0d", name, phase));
            for (int kind = POWER; kind < KINDS; kind++)
                require(ready_rises_after[field][kind], $sformatf("%s ready rise after an event of kind %0d", name, kind));
            require(undriven_sequences[field], {name, " drive skipped for codes 13 to 15"});
            if (PLAIN_MIN_CYCLES > 0) begin
                require(ends_on_plain_floor[field], {name, " end on the plain floor"});
                require(ends_past_plain[field], {name, " plain end after the floor"});
            end
            if (CORE_TICKS_DRIVEN > 1 || CORE_TICKS_POWER > 0 && TAP_TICKS_POWER > 0)
                require(drive_rises[field], {name, " drive rise"});
            for (int which = 0; which < TIMERS; which++) begin
                index_of = channel(field, which);
                if (ticks_of(POWER, which) + ticks_of(DRIVEN, which) + ticks_of(PLAIN, which) > 0) begin
                    require(timeouts[index_of], {name, " ", timer_name(which), " tick timeout"});
                    require(timeouts_tick_high[index_of], {name, " ", timer_name(which), " tick stuck high"});
                    require(restarts_on_count[field][which], {name, " restart on a ", timer_name(which), " tick"});
                end
            end
            require(en_only_in_sequence[field], {name, " en written during a sequence"});
            require(en_drops_ready[field], {name, " en dropped while ready"});
            require(writes_beside_ready[field], {name, " written while the other field is ready"});
            require(writes_beside_sequence[field], {name, " written while the other field is in a sequence"});
        end
        require(resets_at[BETWEEN_EDGES], "reset asserted between edges");
        require(resets_at[BEFORE_EDGE], "reset asserted just before an edge");
        require(resets_at[AT_EDGE], "reset asserted on an edge");
        require(resets_at[AFTER_EDGE], "reset asserted just after an edge");

        results();
    end

endmodule
