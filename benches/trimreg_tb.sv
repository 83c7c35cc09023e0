// =============================================================================
// trimreg_tb.sv  self-checking testbench of trimreg
// =============================================================================
`timescale 1ps/1ps

module trimreg_tb;

    // =========================================================================
    // Contract, clock and tick model
    // =========================================================================
    localparam longint     START_CYCLES   = 32;
    localparam longint     BIAS_CYCLES    = 64;
    localparam int         POWER_TICKS    = 8;
    localparam int         TRIM_TICKS     = 4;
    localparam longint     TICK_TIMEOUT   = 16384;
    localparam longint     WAKE_CYCLES    = 1;
    localparam logic [3:0] TRIM_RESET     = 4'd8;
    localparam logic [3:0] FIRST_UNDRIVEN = 4'd13;

    // fields, wdata[5]
    localparam int FIELDS = 2;
    localparam int RF     = 0;
    localparam int SYN    = 1;

    // 32.768 kHz, half period rounded to 1 ps
    localparam longint HALF_PERIOD = 15258789;
    localparam longint PERIOD      = 2 * HALF_PERIOD;
    localparam longint NEAR_EDGE   = 1;
    localparam longint CHECK_DELAY = 1000;

    // tick after timer rises at each corner, and its fall after timer falls
    localparam longint TICK_SLOW = 64'd45_000_000_000;
    localparam longint TICK_TT   = 64'd5_000_000_000;
    localparam longint TICK_FAST = 64'd1_000_000_000;
    localparam longint TICK_FALL = 64'd2_000_000;

    // tick behaviour of a field
    localparam int TICK_NORMAL = 0, TICK_NEVER = 1, TICK_STUCK = 2;

    // Fixed seed, so every run draws the same random sequence.
    localparam int RANDOM_SEED       = 20117;
    localparam int RANDOM_OPERATIONS = 400;

    localparam int  LISTED_FAILURES  = 20;
    localparam int  FAILURE_LIMIT    = 200;       // run ends early at this many
    localparam real TIME_LIMIT       = 2000.0;    // s of simulated time

    // phases of the model
    localparam int STARTING = 0, BIASING = 1, TIMING = 2, EMPTYING = 3, RELEASING = 4, QUIETING = 5,
                   SETTLED = 6, PHASES = 7;

    // reset states and offsets
    localparam int IN_SEQUENCE = 0, IN_WAKE = 1, IN_READY = 2, EN_LOW = 3;
    localparam int BETWEEN_EDGES = 0, BEFORE_EDGE = 1, AT_EDGE = 2, AFTER_EDGE = 3;

    // =========================================================================
    // Register under test
    // =========================================================================
    logic              clk = 1'b0;
    logic              rst_n;
    logic              wr;
    logic [5:0]        wdata;
    logic              en, en_syn;
    logic [3:0]        trim, trim_syn;
    logic              ready, ready_syn;
    logic              bias, bias_syn, drive, drive_syn, timer, timer_syn;
    logic [FIELDS-1:0] tick_level = '0;

    trimreg dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .wr        (wr),
        .wdata     (wdata),
        .en        (en),
        .trim      (trim),
        .ready     (ready),
        .bias      (bias),
        .drive     (drive),
        .timer     (timer),
        .tick      (tick_level[RF]),
        .en_syn    (en_syn),
        .trim_syn  (trim_syn),
        .ready_syn (ready_syn),
        .bias_syn  (bias_syn),
        .drive_syn (drive_syn),
        .timer_syn (timer_syn),
        .tick_syn  (tick_level[SYN])
    );

    // outputs by field
    wire [FIELDS-1:0]      out_en    = {en_syn, en};
    wire [FIELDS-1:0][3:0] out_trim  = {trim_syn, trim};
    wire [FIELDS-1:0]      out_ready = {ready_syn, ready};
    wire [FIELDS-1:0]      out_bias  = {bias_syn, bias};
    wire [FIELDS-1:0]      out_drive = {drive_syn, drive};
    wire [FIELDS-1:0]      out_timer = {timer_syn, timer};

    initial forever begin
        #HALF_PERIOD clk = 1'b1;
        #HALF_PERIOD clk = 1'b0;
    end

    function automatic string field_name(int field);
        return field == RF ? "RF" : "SYN";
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

    function automatic string outputs_of(int field);
        return $sformatf("en %b trim %0d bias %b drive %b timer %b ready %b", out_en[field], out_trim[field],
                         out_bias[field], out_drive[field], out_timer[field], out_ready[field]);
    endfunction

    // Each output is tested alone, because Icarus 13.0 can return 1 from $isunknown of a
    // concatenation of known values.
    task automatic check_known(string what);
        bit unknown;
        unknown = 1'b0;
        for (int field = 0; field < FIELDS; field++)
            if ($isunknown(out_en[field]) || $isunknown(out_trim[field]) || $isunknown(out_ready[field]) ||
                $isunknown(out_bias[field]) || $isunknown(out_drive[field]) || $isunknown(out_timer[field]))
                unknown = 1'b1;
        if (unknown) begin
            reset_unknowns++;
            note($sformatf("%s: RF %s, SYN %s", what, outputs_of(RF), outputs_of(SYN)));
        end
    endtask

    task automatic expect_outputs(int field, logic want_en, logic [3:0] want_trim, logic want_bias,
                                  logic want_drive, logic want_timer, logic want_ready, string what);
        if ({out_en[field], out_trim[field], out_bias[field], out_drive[field], out_timer[field], out_ready[field]}
            !== {want_en, want_trim, want_bias, want_drive, want_timer, want_ready})
            fail($sformatf("%s %s: %s, contract en %b trim %0d bias %b drive %b timer %b ready %b",
                           field_name(field), what, outputs_of(field),
                           want_en, want_trim, want_bias, want_drive, want_timer, want_ready));
    endtask

    task automatic expect_ready(int field, logic want, string what);
        if (out_ready[field] !== want)
            fail($sformatf("%s %s: ready %b, contract %b", field_name(field), what, out_ready[field], want));
    endtask

    // =========================================================================
    // Tick model
    // =========================================================================
    // tick rises tick_delay after timer rises, unless timer falls first, and falls TICK_FALL
    // after timer falls. TICK_NEVER holds it low and TICK_STUCK keeps it high once risen.
    // Every tick edge is kept 2 ns or more from a clock edge, so that the register and the
    // model sample the same value.
    longint tick_delay     [FIELDS];
    int     tick_mode      [FIELDS];
    longint tick_rise_time [FIELDS];
    int     tick_rises     [FIELDS];

    initial
        for (int field = 0; field < FIELDS; field++) begin
            tick_delay[field]     = field == RF ? TICK_SLOW : TICK_TT;
            tick_mode[field]      = TICK_NORMAL;
            tick_rise_time[field] = -1;
            tick_rises[field]     = 0;
        end

    function automatic longint clear_of_edges(longint at);
        longint position;
        position = (at + HALF_PERIOD) % PERIOD;
        if (position < 2 * CHECK_DELAY || position > PERIOD - 2 * CHECK_DELAY)
            return at + 4 * CHECK_DELAY;
        return at;
    endfunction

    // One process for each field, because Icarus 13.0 hands every fork of a task the last
    // caller's argument.
    for (genvar field = 0; field < FIELDS; field++) begin : tick_model
        always begin : charge
            longint due;
            wait (out_timer[field] === 1'b1);
            due = clear_of_edges(now() + tick_delay[field]);
            fork
                #(due - now());
                wait (out_timer[field] !== 1'b1);
            join_any
            disable fork;
            if (out_timer[field] === 1'b1 && tick_mode[field] != TICK_NEVER && tick_level[field] !== 1'b1) begin
                tick_level[field]     = 1'b1;
                tick_rise_time[field] = now();
                tick_rises[field]++;
            end
            wait (out_timer[field] !== 1'b1);
        end

        always @(out_timer[field]) if (out_timer[field] !== 1'b1) begin : empty
            #TICK_FALL;
            if (tick_mode[field] != TICK_STUCK && out_timer[field] !== 1'b1)
                tick_level[field] = 1'b0;
        end
    end

    // =========================================================================
    // Reference model of the contract
    // =========================================================================
    // The model steps on every rising edge of clk, from the same inputs as the register,
    // and holds the outputs that the contract gives after that edge.
    logic [FIELDS-1:0]      model_en, model_ready, model_bias, model_drive, model_timer;
    logic [FIELDS-1:0][3:0] model_trim;
    logic [2:0]             model_tick_pipe [FIELDS];
    int                     model_phase  [FIELDS];
    longint                 phase_edge   [FIELDS];
    longint                 wake_edge    [FIELDS];
    int                     ticks_done   [FIELDS];
    int                     ticks_wanted [FIELDS];
    logic [1:0]             model_rst_pipe;
    logic                   released     = 1'b0;
    logic                   checking     = 1'b0;
    longint                 release_edge = 64'sh7FFF_FFFF_FFFF_FFFF;
    longint                 reset_time   = 0;

    // model coverage, by field
    int restarts_in        [FIELDS][PHASES];
    int power_ready_rises  [FIELDS];
    int trim_ready_rises   [FIELDS];
    int undriven_timers    [FIELDS];
    int driven_timers      [FIELDS];
    int ticks_counted      [FIELDS];
    int timeouts           [FIELDS];
    int timeouts_tick_high [FIELDS];
    int en_only_in_sequence[FIELDS];
    int en_drops_ready     [FIELDS];
    int ready_rises        [FIELDS];

    task automatic model_reset();
        model_en        = '0;
        model_trim      = {FIELDS{TRIM_RESET}};
        model_ready     = '0;
        model_bias      = '0;
        model_drive     = '0;
        model_timer     = '0;
        model_rst_pipe  = 2'b00;
        released        = 1'b0;
        release_edge    = 64'sh7FFF_FFFF_FFFF_FFFF;
        for (int field = 0; field < FIELDS; field++) begin
            model_phase[field]     = STARTING;
            model_tick_pipe[field] = 3'b000;
            ticks_done[field]      = 0;
            ticks_wanted[field] = POWER_TICKS;
            wake_edge[field]    = 0;
        end
    endtask

    task automatic enter(int field, int phase, longint edge_index);
        model_phase[field] = phase;
        phase_edge[field]  = edge_index;
    endtask

    task automatic model_step(int field, longint edge_index);
        logic       selected, rose, next_en;
        logic [3:0] next_trim;
        int         phase_before;
        phase_before = model_phase[field];
        rose      = model_tick_pipe[field][1] && !model_tick_pipe[field][2];
        model_tick_pipe[field] = {model_tick_pipe[field][1:0], tick_level[field]};
        selected  = wr === 1'b1 && wdata[5] == field;
        next_en   = selected ? wdata[4]   : model_en[field];
        next_trim = selected ? wdata[3:0] : model_trim[field];

        if (next_en && !model_en[field])
            wake_edge[field] = edge_index;
        if (!next_en && model_ready[field])
            en_drops_ready[field]++;
        if (selected && next_trim == model_trim[field] && next_en != model_en[field] &&
            model_phase[field] != SETTLED)
            en_only_in_sequence[field]++;

        case (model_phase[field])
            STARTING:
                if (edge_index == phase_edge[field] + START_CYCLES) begin
                    enter(field, BIASING, edge_index);
                    model_bias[field] = 1'b1;
                end
            BIASING:
                if (edge_index == phase_edge[field] + BIAS_CYCLES) begin
                    enter(field, TIMING, edge_index);
                    model_timer[field] = 1'b1;
                    model_drive[field] = model_trim[field] < FIRST_UNDRIVEN;
                    if (model_drive[field]) driven_timers[field]++;
                    else                    undriven_timers[field]++;
                end
            TIMING:
                if (rose || edge_index == phase_edge[field] + TICK_TIMEOUT) begin
                    ticks_done[field]++;
                    ticks_counted[field]++;
                    if (!rose) timeouts[field]++;
                    if (!rose && model_tick_pipe[field][1]) timeouts_tick_high[field]++;
                    model_timer[field] = 1'b0;
                    if (ticks_done[field] >= ticks_wanted[field]) begin
                        model_drive[field] = 1'b0;
                        enter(field, RELEASING, edge_index);
                    end else
                        enter(field, EMPTYING, edge_index);
                end
            EMPTYING: begin
                enter(field, TIMING, edge_index);
                model_timer[field] = 1'b1;
            end
            RELEASING: begin
                enter(field, QUIETING, edge_index);
                model_bias[field] = 1'b0;
            end
            QUIETING:
                enter(field, SETTLED, edge_index);
            default: ;
        endcase

        if (next_trim != model_trim[field]) begin
            if (phase_before != SETTLED) restarts_in[field][phase_before]++;
            enter(field, BIASING, edge_index);
            ticks_done[field]   = 0;
            ticks_wanted[field] = TRIM_TICKS;
            model_bias[field]   = 1'b1;
            model_drive[field]  = 1'b0;
            model_timer[field]  = 1'b0;
        end

        model_en[field]   = next_en;
        model_trim[field] = next_trim;
        model_ready[field] = next_en && model_phase[field] == SETTLED && edge_index >= wake_edge[field] + WAKE_CYCLES;
    endtask

    // Release leaves reset on the second rising edge that samples rst_n high (two-flop
    // synchroniser), and the fields step from the edge after it. No release in this bench
    // falls on an edge.
    always @(posedge clk) begin : model_edge
        longint edge_index;
        logic   was_ready [FIELDS];
        edge_index = edges_done(now());
        if (released)
            for (int field = 0; field < FIELDS; field++) begin
                was_ready[field] = model_ready[field];
                model_step(field, edge_index);
                if (model_ready[field] && !was_ready[field]) begin
                    ready_rises[field]++;
                    if (ticks_wanted[field] == POWER_TICKS) power_ready_rises[field]++;
                    else                                    trim_ready_rises[field]++;
                end
            end
        else if (rst_n === 1'b1) begin
            model_rst_pipe = {model_rst_pipe[0], 1'b1};
            if (model_rst_pipe[1]) begin
                released     = 1'b1;
                release_edge = edge_index;
                for (int field = 0; field < FIELDS; field++)
                    enter(field, STARTING, edge_index);
            end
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
            if ({out_en[field], out_trim[field], out_bias[field], out_drive[field], out_timer[field], out_ready[field]}
                !== {model_en[field], model_trim[field], model_bias[field], model_drive[field], model_timer[field],
                     model_ready[field]})
                fail($sformatf("%s %s: %s, model en %b trim %0d bias %b drive %b timer %b ready %b", field_name(field),
                               when, outputs_of(field), model_en[field], model_trim[field], model_bias[field],
                               model_drive[field], model_timer[field], model_ready[field]));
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
    task automatic set_tick(int field, int mode, longint delay);
        tick_mode[field]  = mode;
        tick_delay[field] = delay;
        if (mode == TICK_NORMAL && out_timer[field] !== 1'b1)
            tick_level[field] = 1'b0;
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

        advance_to(release_time);
        rst_n = 1'b1;
        wr    = 1'b0;
        wdata = {1'b0, 1'b0, TRIM_RESET};
        #CHECK_DELAY check_known("after reset released");

        if (wait_release) begin
            sync_edge = edges_done(release_time) + 2;
            advance_to(edge_time(sync_edge) + CHECK_DELAY);
            check_known("after the synchroniser released");
            advance_to(edge_time(sync_edge) + HALF_PERIOD);
            check_known("one cycle after the synchroniser released");
        end else
            advance_to((release_time / PERIOD + 1) * PERIOD);
    endtask

    task automatic expect_reset(string what);
        for (int field = 0; field < FIELDS; field++)
            expect_outputs(field, 1'b0, TRIM_RESET, 1'b0, 1'b0, 1'b0, 1'b0, what);
    endtask

    function automatic int random_below(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // =========================================================================
    // Timeline of one sequence
    // =========================================================================
    // Steps a field through one sequence that no write or reset disturbs, from the edge
    // start_edge on which bias rises, and checks it on every edge against edges worked out
    // from the tick model alone: timer rises BIAS_CYCLES after start_edge, a tick that rose
    // while timer was high is counted on the third edge that samples it high (two-flop
    // synchroniser, then the rising edge), and TICK_TIMEOUT after timer rose if none came.
    // It prints each edge as an offset from start_edge and returns on the falling edge
    // after ready can rise.
    task automatic expect_timeline(int field, longint start_edge, int ticks, string what);
        longint     timer_rise, counted, due, first_sample;
        logic       want_drive, tick_low_at_rise;
        string      offsets;
        logic [3:0] code;
        code       = out_trim[field];
        want_drive = code < FIRST_UNDRIVEN;
        offsets    = "";

        if (last_edge() < start_edge - 1) cycles(start_edge - 1 - last_edge());
        if (last_edge() == start_edge - 1) begin
            expect_outputs(field, out_en[field], code, 1'b0, 1'b0, 1'b0, 1'b0, {what, ", one edge before the start"});
            cycles(1);
        end
        if (last_edge() == start_edge)
            expect_outputs(field, out_en[field], code, 1'b1, 1'b0, 1'b0, 1'b0, {what, ", on the start edge"});

        timer_rise = start_edge + BIAS_CYCLES;
        for (int index = 1; index <= ticks; index++) begin
            while (last_edge() < timer_rise - 1) begin
                cycles(1);
                expect_outputs(field, out_en[field], code, 1'b1, index == 1 ? 1'b0 : want_drive, 1'b0, 1'b0,
                               $sformatf("%s, before timer rise %0d", what, index));
            end
            cycles(1);
            expect_outputs(field, out_en[field], code, 1'b1, want_drive, 1'b1, 1'b0,
                           $sformatf("%s, timer rise %0d", what, index));
            tick_low_at_rise = tick_level[field] === 1'b0;
            offsets = {offsets, $sformatf(" timer +%0d", timer_rise - start_edge)};

            while (out_timer[field] === 1'b1 && last_edge() < timer_rise + TICK_TIMEOUT) begin
                cycles(1);
                if (out_timer[field] === 1'b1)
                    expect_outputs(field, out_en[field], code, 1'b1, want_drive, 1'b1, 1'b0,
                                   $sformatf("%s, waiting for tick %0d", what, index));
            end
            counted = last_edge();
            if (tick_low_at_rise && tick_rise_time[field] > edge_time(timer_rise)) begin
                first_sample = edges_done(tick_rise_time[field]) + 1;
                due          = first_sample + 2;
                if (due > timer_rise + TICK_TIMEOUT) due = timer_rise + TICK_TIMEOUT;
                else offsets = {offsets, $sformatf(" sampled +%0d counted +%0d", first_sample - start_edge,
                                                   counted - start_edge)};
            end else
                due = timer_rise + TICK_TIMEOUT;
            if (due == timer_rise + TICK_TIMEOUT)
                offsets = {offsets, $sformatf(" timeout +%0d", counted - start_edge)};
            if (counted != due)
                fail($sformatf("%s %s: tick %0d counted on edge +%0d, contract +%0d", field_name(field), what,
                               index, counted - start_edge, due - start_edge));
            expect_outputs(field, out_en[field], code, 1'b1, index == ticks ? 1'b0 : want_drive, 1'b0, 1'b0,
                           $sformatf("%s, tick %0d counted", what, index));
            timer_rise = counted + 1;
        end

        cycles(1);
        expect_outputs(field, out_en[field], code, 1'b0, 1'b0, 1'b0, 1'b0, {what, ", one edge after the last tick"});
        cycles(1);
        expect_outputs(field, out_en[field], code, 1'b0, 1'b0, 1'b0,
                       out_en[field] === 1'b1 && last_edge() >= wake_edge[field] + WAKE_CYCLES,
                       {what, ", two edges after the last tick"});
        $display("trimreg_tb: %s %s, code %0d: bias +0%s, bias falls +%0d, settled +%0d", field_name(field), what,
                 code, offsets, counted + 1 - start_edge, counted + 2 - start_edge);
    endtask

    // both fields through sequences that start on known edges
    task automatic expect_timelines(longint rf_start, int rf_ticks, longint syn_start, int syn_ticks, string what);
        fork
            expect_timeline(RF, rf_start, rf_ticks, what);
            expect_timeline(SYN, syn_start, syn_ticks, what);
        join
    endtask

    // until the model's field is settled, bounded by the longest sequence
    task automatic wait_settled(int field);
        longint limit;
        limit = last_edge() + START_CYCLES + BIAS_CYCLES + POWER_TICKS * (TICK_TIMEOUT + 1) + 8;
        while (model_phase[field] != SETTLED && last_edge() < limit) cycles(1);
        if (model_phase[field] != SETTLED) $fatal(1, "trimreg_tb: %s never settled", field_name(field));
        cycles(1);
    endtask

    task automatic wait_phase(int field, int phase);
        longint limit;
        limit = last_edge() + START_CYCLES + BIAS_CYCLES + POWER_TICKS * (TICK_TIMEOUT + 1) + 8;
        while (model_phase[field] != phase && last_edge() < limit) cycles(1);
        if (model_phase[field] != phase) $fatal(1, "trimreg_tb: %s never reached phase %0d", field_name(field), phase);
    endtask

    // =========================================================================
    // Directed sequences
    // =========================================================================
    // RF takes the slow tick and SYN the typical one unless a sequence says otherwise.
    task automatic power_on();
        longint start_edge;

        // from the unknown state at time 0, rst_n asserted 1 ns in, between edges
        rst_n = 1'bx;
        wr    = 1'bx;
        wdata = 6'bx;
        reset_pulse(1000 - HALF_PERIOD, 2, -HALF_PERIOD / 2);
        expect_reset("reset values");
        start_edge = release_edge + START_CYCLES;
        write(RF, 1'b1, TRIM_RESET);
        expect_outputs(RF, 1'b1, TRIM_RESET, 1'b0, 1'b0, 1'b0, 1'b0, "en written high after power-on");
        expect_outputs(SYN, 1'b0, TRIM_RESET, 1'b0, 1'b0, 1'b0, 1'b0, "RF written high after power-on");
        write(SYN, 1'b1, TRIM_RESET);
        expect_timelines(start_edge, POWER_TICKS, start_edge, POWER_TICKS, "power-on");
        wait_settled(RF);
        expect_outputs(RF, 1'b1, TRIM_RESET, 1'b0, 1'b0, 1'b0, 1'b1, "ready after power-on");
        expect_outputs(SYN, 1'b1, TRIM_RESET, 1'b0, 1'b0, 1'b0, 1'b1, "ready after power-on");
    endtask

    // One field through its contract. The other field is left ready at its own code, and
    // every write here must leave it so.
    task automatic one_field(int field);
        longint     start_edge;
        int         other;
        logic [3:0] other_trim;
        other      = FIELDS - 1 - field;
        other_trim = model_trim[other];
        section    = {field_name(field), " trim steps"};
        expect_outputs(other, 1'b1, other_trim, 1'b0, 1'b0, 1'b0, 1'b1, "other field ready at the start");

        write(field, 1'b1, 4'd3);
        start_edge = last_edge();
        expect_outputs(other, 1'b1, other_trim, 1'b0, 1'b0, 1'b0, 1'b1, "other field through a downward step");
        expect_timeline(field, start_edge, TRIM_TICKS, "code 8 -> 3");
        write(field, 1'b1, 4'd14);
        expect_timeline(field, last_edge(), TRIM_TICKS, "code 3 -> 14, drive skipped");
        write(field, 1'b1, 4'd12);
        set_tick(field, TICK_NORMAL, TICK_FAST);
        expect_timeline(field, last_edge(), TRIM_TICKS, "code 14 -> 12, fast tick");
        set_tick(field, TICK_NORMAL, field == RF ? TICK_SLOW : TICK_TT);

        section = {field_name(field), " same trim and en while ready"};
        write(field, 1'b1, 4'd12);
        expect_outputs(field, 1'b1, 4'd12, 1'b0, 1'b0, 1'b0, 1'b1, "same trim");
        write(field, 1'b0, 4'd12);
        expect_outputs(field, 1'b0, 4'd12, 1'b0, 1'b0, 1'b0, 1'b0, "ready falls on the edge en falls");
        expect_outputs(other, 1'b1, other_trim, 1'b0, 1'b0, 1'b0, 1'b1, "other field while en falls");
        cycles(3);
        write(field, 1'b1, 4'd12);
        expect_outputs(field, 1'b1, 4'd12, 1'b0, 1'b0, 1'b0, 1'b0, "ready low on the edge en rises");
        cycles(WAKE_CYCLES);
        expect_outputs(field, 1'b1, 4'd12, 1'b0, 1'b0, 1'b0, 1'b1, "ready after WAKE_CYCLES");

        section = {field_name(field), " en written during a sequence"};
        write(field, 1'b1, 4'd5);
        start_edge = last_edge();
        cycles(10);
        write(field, 1'b0, 4'd5);
        cycles(3);
        write(field, 1'b1, 4'd5);
        expect_timeline(field, start_edge, TRIM_TICKS, "code 12 -> 5, en toggled while biasing");
        write(field, 1'b1, 4'd6);
        start_edge = last_edge();
        wait_phase(field, TIMING);
        cycles(5);
        write(field, 1'b0, 4'd6);
        expect_timeline(field, start_edge, TRIM_TICKS, "code 5 -> 6, en low while timing");
        expect_ready(field, 1'b0, "en low at the end of the sequence");
        write(field, 1'b1, 4'd6);
        expect_ready(field, 1'b0, "en rises after the sequence");
        cycles(WAKE_CYCLES);
        expect_ready(field, 1'b1, "ready WAKE_CYCLES after en rises");

        section = {field_name(field), " restarts"};
        write(field, 1'b1, 4'd9);
        wait_phase(field, EMPTYING);
        write(field, 1'b1, 4'd10);
        expect_outputs(field, 1'b1, 4'd10, 1'b1, 1'b0, 1'b0, 1'b0, "restart on the edge timer rises again");
        wait_phase(field, TIMING);
        cycles(20);
        write(field, 1'b1, 4'd15);
        expect_outputs(field, 1'b1, 4'd15, 1'b1, 1'b0, 1'b0, 1'b0, "restart while timing");
        expect_timeline(field, last_edge(), TRIM_TICKS, "code 10 -> 15 while timing");
        write(field, 1'b1, 4'd1);
        wait_phase(field, RELEASING);
        write(field, 1'b1, 4'd2);
        expect_outputs(field, 1'b1, 4'd2, 1'b1, 1'b0, 1'b0, 1'b0, "restart on the edge bias falls");
        wait_phase(field, QUIETING);
        write(field, 1'b1, 4'd7);
        expect_outputs(field, 1'b1, 4'd7, 1'b1, 1'b0, 1'b0, 1'b0, "restart on the edge of settling");
        wait_phase(field, TIMING);
        while (!(model_phase[field] == TIMING && ticks_done[field] == TRIM_TICKS - 1 &&
                 model_tick_pipe[field][1] && !model_tick_pipe[field][2]))
            cycles(1);
        write(field, 1'b1, 4'd13);
        expect_outputs(field, 1'b1, 4'd13, 1'b1, 1'b0, 1'b0, 1'b0, "restart on the edge of the last tick");
        expect_timeline(field, last_edge(), TRIM_TICKS, "code 7 -> 13 on the last tick");
        expect_outputs(other, 1'b1, other_trim, 1'b0, 1'b0, 1'b0, 1'b1, "other field through the restarts");

        section = {field_name(field), " missing and stuck ticks"};
        set_tick(field, TICK_NEVER, TICK_TT);
        write(field, 1'b1, 4'd4);
        expect_timeline(field, last_edge(), TRIM_TICKS, "code 13 -> 4, no tick");
        set_tick(field, TICK_STUCK, TICK_TT);
        write(field, 1'b1, 4'd11);
        expect_timeline(field, last_edge(), TRIM_TICKS, "code 4 -> 11, tick stuck high after the first");
        write(field, 1'b1, 4'd8);
        expect_timeline(field, last_edge(), TRIM_TICKS, "code 11 -> 8, tick high throughout");
        set_tick(field, TICK_NORMAL, field == RF ? TICK_SLOW : TICK_TT);
        expect_outputs(other, 1'b1, other_trim, 1'b0, 1'b0, 1'b0, 1'b1, "other field at the end");
    endtask

    // Writes to the two fields on neighbouring edges, so that a sequence started or a ready
    // cleared in the wrong field moves an edge by one or drops a ready that must stay.
    task automatic two_fields();
        longint first_edge;

        section = "sequences of the two fields";
        write(RF, 1'b1, 4'd5);
        first_edge = last_edge();
        write(SYN, 1'b1, 4'd10);
        expect_outputs(RF, 1'b1, 4'd5, 1'b1, 1'b0, 1'b0, 1'b0, "RF written on the edge before");
        expect_timelines(first_edge, TRIM_TICKS, first_edge + 1, TRIM_TICKS, "written on neighbouring edges");
        wait_settled(RF);
        wait_settled(SYN);

        section = "one field in its sequence while the other is written";
        write(SYN, 1'b1, 4'd11);
        first_edge = last_edge();
        fork
            expect_timeline(SYN, first_edge, TRIM_TICKS, "code 10 -> 11 through RF writes");
            begin
                cycles(40);
                write(RF, 1'b1, 4'd5);
                write(RF, 1'b0, 4'd5);
                expect_outputs(RF, 1'b0, 4'd5, 1'b0, 1'b0, 1'b0, 1'b0, "RF en low while SYN is biasing");
                write(RF, 1'b1, 4'd5);
                cycles(WAKE_CYCLES);
                expect_outputs(RF, 1'b1, 4'd5, 1'b0, 1'b0, 1'b0, 1'b1, "RF ready after its wake");
                cycles(100);
                write(RF, 1'b1, 4'd6);
                expect_timeline(RF, last_edge(), TRIM_TICKS, "code 5 -> 6 while SYN is timing");
            end
        join
        wait_settled(SYN);
        wait_settled(RF);

        section = "en dropped on one field while both are ready";
        write(RF, 1'b0, 4'd6);
        expect_outputs(RF, 1'b0, 4'd6, 1'b0, 1'b0, 1'b0, 1'b0, "RF en low");
        expect_outputs(SYN, 1'b1, 4'd11, 1'b0, 1'b0, 1'b0, 1'b1, "SYN while RF en falls");
        write(SYN, 1'b0, 4'd11);
        expect_outputs(SYN, 1'b0, 4'd11, 1'b0, 1'b0, 1'b0, 1'b0, "SYN en low");
        write(SYN, 1'b1, 4'd11);
        cycles(WAKE_CYCLES);
        expect_outputs(SYN, 1'b1, 4'd11, 1'b0, 1'b0, 1'b0, 1'b1, "SYN ready after its wake");
        expect_outputs(RF, 1'b0, 4'd6, 1'b0, 1'b0, 1'b0, 1'b0, "RF still off");
        write(RF, 1'b1, 4'd6);
        cycles(WAKE_CYCLES);
        expect_outputs(RF, 1'b1, 4'd6, 1'b0, 1'b0, 1'b0, 1'b1, "RF ready after its wake");

        section = "trim step on a field with en low";
        write(SYN, 1'b0, 4'd0);
        first_edge = last_edge();
        expect_outputs(RF, 1'b1, 4'd6, 1'b0, 1'b0, 1'b0, 1'b1, "RF through a SYN step with en low");
        expect_timeline(SYN, first_edge, TRIM_TICKS, "code 11 -> 0 with en low");
        write(SYN, 1'b1, 4'd0);
        cycles(WAKE_CYCLES);
        expect_ready(SYN, 1'b1, "SYN ready after its wake");
    endtask

    task automatic resets();
        longint start_edge;

        section = "reset during a sequence";
        write(RF, 1'b1, 4'd15);
        write(SYN, 1'b1, 4'd1);
        cycles(200);
        reset_pulse(-HALF_PERIOD / 2, 2, -NEAR_EDGE);
        expect_reset("reset values");
        start_edge = release_edge + START_CYCLES;
        write(RF, 1'b1, TRIM_RESET);
        write(SYN, 1'b1, TRIM_RESET);
        expect_timelines(start_edge, POWER_TICKS, start_edge, POWER_TICKS, "after a release just before an edge");
        wait_settled(RF);

        section = "reset while ready";
        reset_pulse(0, 1, NEAR_EDGE);
        expect_reset("reset values");
        write(SYN, 1'b1, TRIM_RESET);
        write(RF, 1'b1, TRIM_RESET);
        wait_settled(RF);
        wait_settled(SYN);

        section = "reset during the wake count";
        write(RF, 1'b0, TRIM_RESET);
        write(RF, 1'b1, TRIM_RESET);
        reset_pulse(-NEAR_EDGE, 1, HALF_PERIOD / 2);
        expect_reset("reset values");
        write(SYN, 1'b1, TRIM_RESET);
        wait_settled(SYN);
        write(SYN, 1'b0, TRIM_RESET);
        write(SYN, 1'b1, TRIM_RESET);
        reset_pulse(-HALF_PERIOD / 2, 1, HALF_PERIOD / 2);
        expect_reset("reset values");

        section = "reset with en low";
        write(RF, 1'b0, 4'd11);
        write(SYN, 1'b0, 4'd6);
        cycles(3);
        reset_pulse(NEAR_EDGE, 3, HALF_PERIOD / 3);
        expect_reset("reset values");
        reset_pulse(-HALF_PERIOD / 2, 0, -HALF_PERIOD / 4);
        expect_reset("reset pulse between two edges");

        section = "writes on the synchroniser edges";
        reset_pulse(HALF_PERIOD / 4, 1, HALF_PERIOD / 2, 1'b0);
        write(RF, 1'b1, 4'd3);
        expect_reset("RF write on the first edge after release");
        reset_pulse(HALF_PERIOD / 4, 1, HALF_PERIOD / 2, 1'b0);
        write(SYN, 1'b1, 4'd3);
        expect_reset("SYN write on the first edge after release");
        reset_pulse(-HALF_PERIOD / 3, 0, -HALF_PERIOD / 5, 1'b0);
        write(SYN, 1'b1, 4'd3);
        expect_reset("SYN write on the release edge");

        // A code written before bias rises starts a trim sequence on its own edge.
        section = "writes before bias rises";
        write(RF, 1'b1, 4'd3);
        start_edge = last_edge();
        expect_outputs(RF, 1'b1, 4'd3, 1'b1, 1'b0, 1'b0, 1'b0, "first write after the release edge");
        expect_outputs(SYN, 1'b0, TRIM_RESET, 1'b0, 1'b0, 1'b0, 1'b0, "SYN beside the first RF write");
        write(SYN, 1'b1, 4'd9);
        expect_timelines(start_edge, TRIM_TICKS, start_edge + 1, TRIM_TICKS, "codes written before bias rises");
        wait_settled(RF);

        section = "power-on with the ticks missing";
        set_tick(RF, TICK_NEVER, TICK_SLOW);
        set_tick(SYN, TICK_STUCK, TICK_TT);
        tick_level[SYN] = 1'b1;
        reset_pulse(-HALF_PERIOD / 2, 1, HALF_PERIOD / 2);
        start_edge = release_edge + START_CYCLES;
        write(RF, 1'b1, TRIM_RESET);
        write(SYN, 1'b1, TRIM_RESET);
        expect_timelines(start_edge, POWER_TICKS, start_edge, POWER_TICKS, "no tick and tick high throughout");
        set_tick(RF, TICK_NORMAL, TICK_SLOW);
        set_tick(SYN, TICK_NORMAL, TICK_TT);
        cycles(2);
        expect_ready(RF, 1'b1, "ready after the timeouts");
        expect_ready(SYN, 1'b1, "ready after the timeouts");
    endtask

    // =========================================================================
    // Random sequence
    // =========================================================================
    // Gaps are mostly a few cycles, some reach into the timer phases and some run until
    // both fields are settled. Tick delays cover the three corners and some near the
    // timeout, with a few missing or stuck ticks.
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

    task automatic random_tick(int field);
        int pick;
        pick = random_below(100);
        if (pick < 80)
            set_tick(field, TICK_NORMAL, TICK_FAST + longint'(random_below(44000)) * 1_000_000);
        else if (pick < 88)
            set_tick(field, TICK_NORMAL, (TICK_TIMEOUT - 4 + random_below(8)) * PERIOD + random_below(PERIOD));
        else if (pick < 94)
            set_tick(field, TICK_NEVER, TICK_TT);
        else
            set_tick(field, TICK_STUCK, TICK_FAST);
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
                random_tick(field);
            else
                random_reset();
        end
        for (int field = 0; field < FIELDS; field++)
            set_tick(field, TICK_NORMAL, TICK_TT);
        wait_settled(RF);
        wait_settled(SYN);
        cycles(4);
    endtask

    // =========================================================================
    // Coverage and results
    // =========================================================================
    task automatic results();
        for (int field = 0; field < FIELDS; field++) begin
            $display("trimreg_tb: %s: %0d writes, %0d ready rises (%0d after power-on, %0d after a trim write)",
                     field_name(field), writes[field], ready_rises[field], power_ready_rises[field],
                     trim_ready_rises[field]);
            $display("trimreg_tb: %s: timer rises %0d with drive, %0d without; ticks counted %0d, %0d of them by timeout (%0d with tick high)",
                     field_name(field), driven_timers[field], undriven_timers[field], ticks_counted[field],
                     timeouts[field], timeouts_tick_high[field]);
            $display("trimreg_tb: %s: restarts in start %0d, bias %0d, timing %0d, emptying %0d, releasing %0d, quieting %0d",
                     field_name(field), restarts_in[field][STARTING], restarts_in[field][BIASING],
                     restarts_in[field][TIMING], restarts_in[field][EMPTYING], restarts_in[field][RELEASING],
                     restarts_in[field][QUIETING]);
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
        $display("trimreg_tb: seed %0d, simulated %.1f s", RANDOM_SEED, seconds(now()));
        if (listed_count == 0)
            $display("trimreg_tb: no check failed");
        else begin
            $display("trimreg_tb: failed checks, the first %0d of %0d",
                     listed_count < LISTED_FAILURES ? listed_count : LISTED_FAILURES, listed_count);
            for (int index = 0; index < listed_count && index < LISTED_FAILURES; index++)
                $display("  %s", listed[index]);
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

    initial begin
        power_on();
        one_field(RF);
        one_field(SYN);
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
            require(power_ready_rises[field], {name, " ready rise after power-on"});
            require(trim_ready_rises[field], {name, " ready rise after a trim write"});
            require(undriven_timers[field], {name, " drive skipped for codes 13 to 15"});
            require(timeouts[field], {name, " tick timeout"});
            require(timeouts_tick_high[field], {name, " tick stuck high"});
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
