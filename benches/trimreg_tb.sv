// =============================================================================
// trimreg_tb.sv  self-checking testbench of trimreg
// =============================================================================
`timescale 1ps/1ps

module trimreg_tb;

    // =========================================================================
    // Contract, clock and macro settling
    // =========================================================================
    localparam longint     REF_SETTLE_CYCLES = 1572864;
    localparam longint     WAKE_CYCLES       = 1;
    localparam logic [3:0] TRIM_RESET        = 4'd8;

    // fields, wdata[5]
    localparam int FIELDS = 2;
    localparam int RF     = 0;
    localparam int SYN    = 1;

    // 32.768 kHz, half period rounded to 1 ps
    localparam longint HALF_PERIOD = 15258789;
    localparam longint PERIOD      = 2 * HALF_PERIOD;
    localparam longint NEAR_EDGE   = 1;
    localparam longint CHECK_DELAY = 1000;

    // ss, 1.6 V, 0 C, extracted reference, longest of five mismatch samples (ref_start)
    // and the nominal wake. Both rails are the same circuit.
    localparam real POWER_ON_SETTLE  = 36.5;      // s, PW within 1% of its tap
    localparam real TRIM_DOWN_SETTLE = 7.19;      // s, code 15 -> 0
    localparam real TRIM_UP_SETTLE   = 0.123;     // s, code 0 -> 15
    localparam real ENABLE_SETTLE    = 1.65e-6;   // s, VOUT within 1% after EN rises
    localparam real VOUT_CODE_8      = 1.2;       // V
    localparam real VOUT_STEP        = 12e-3;     // V per code

    // Fixed seed, so every run draws the same random sequence.
    localparam int RANDOM_SEED       = 20117;
    localparam int RANDOM_OPERATIONS = 400;

    localparam int LISTED_FAILURES   = 20;
    localparam real TIME_LIMIT       = 5000.0;    // s of simulated time

    // reset states and phases
    localparam int IN_SETTLING = 0, IN_WAKE = 1, IN_READY = 2, EN_LOW = 3;
    localparam int BETWEEN_EDGES = 0, BEFORE_EDGE = 1, AT_EDGE = 2, AFTER_EDGE = 3;

    // =========================================================================
    // Register under test
    // =========================================================================
    logic       clk = 1'b0;
    logic       rst_n;
    logic       wr;
    logic [5:0] wdata;
    logic       en, en_syn;
    logic [3:0] trim, trim_syn;
    logic       ready, ready_syn;

    trimreg dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .wr        (wr),
        .wdata     (wdata),
        .en        (en),
        .trim      (trim),
        .ready     (ready),
        .en_syn    (en_syn),
        .trim_syn  (trim_syn),
        .ready_syn (ready_syn)
    );

    // outputs by field
    wire [FIELDS-1:0]      out_en    = {en_syn, en};
    wire [FIELDS-1:0][3:0] out_trim  = {trim_syn, trim};
    wire [FIELDS-1:0]      out_ready = {ready_syn, ready};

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

    task automatic fail(string message);
        failures++;
        note(message);
    endtask

    // Each output is tested alone, because Icarus 13.0 can return 1 from $isunknown of a
    // concatenation of known values.
    task automatic check_known(string what);
        if ($isunknown(en) || $isunknown(trim) || $isunknown(ready) ||
            $isunknown(en_syn) || $isunknown(trim_syn) || $isunknown(ready_syn)) begin
            reset_unknowns++;
            note($sformatf("%s: RF en %b trim %b ready %b, SYN en %b trim %b ready %b",
                           what, en, trim, ready, en_syn, trim_syn, ready_syn));
        end
    endtask

    task automatic expect_outputs(int field, logic want_en, logic [3:0] want_trim, logic want_ready,
                                  string what);
        if ({out_en[field], out_trim[field], out_ready[field]} !== {want_en, want_trim, want_ready})
            fail($sformatf("%s %s: en %b trim %0d ready %b, contract %b %0d %b", field_name(field), what,
                           out_en[field], out_trim[field], out_ready[field], want_en, want_trim, want_ready));
    endtask

    task automatic expect_reset(string what);
        for (int field = 0; field < FIELDS; field++)
            expect_outputs(field, 1'b0, TRIM_RESET, 1'b0, what);
    endtask

    task automatic expect_ready(int field, logic want, string what);
        if (out_ready[field] !== want)
            fail($sformatf("%s %s: ready %b, contract %b", field_name(field), what, out_ready[field], want));
    endtask

    // =========================================================================
    // Reference model of the contract
    // =========================================================================
    // The model acts on events only (writes, reset, a timer for each ready rise), because a
    // process woken on every clock edge would cost a third of the run time.
    logic [FIELDS-1:0]      model_en;
    logic [FIELDS-1:0][3:0] model_trim;
    logic [FIELDS-1:0]      model_ready;
    logic                   checking     = 1'b0;
    longint                 release_edge = 64'sh7FFF_FFFF_FFFF_FFFF;
    longint                 settle_edge [FIELDS];
    longint                 wake_edge   [FIELDS];
    longint                 ready_due   [FIELDS];

    initial
        for (int field = 0; field < FIELDS; field++) begin
            settle_edge[field] = 0;
            wake_edge[field]   = 0;
            ready_due[field]   = -1;
        end

    function automatic longint rise_edge(int field);
        return (wake_edge[field] + WAKE_CYCLES > settle_edge[field] + REF_SETTLE_CYCLES)
               ? wake_edge[field] + WAKE_CYCLES : settle_edge[field] + REF_SETTLE_CYCLES;
    endfunction

    task automatic model_update(int field, longint edge_index);
        ready_due[field] = -1;
        if (model_en[field] !== 1'b1)
            model_ready[field] = 1'b0;
        else if (edge_index >= rise_edge(field))
            model_ready[field] = 1'b1;
        else begin
            model_ready[field] = 1'b0;
            ready_due[field]   = edge_time(rise_edge(field));
        end
    endtask

    // ready timers
    // One process for each field waits for its due time and gives up when a write or reset
    // moves it. A task forked with the field as argument is not used, because Icarus 13.0
    // hands every such fork the last caller's argument.
    for (genvar field = 0; field < FIELDS; field++) begin : ready_timer
        always begin : wait_due
            longint due, delay;
            wait (ready_due[field] >= 0);
            due   = ready_due[field];
            delay = due - now();
            fork
                #delay;
                wait (ready_due[field] != due);
            join_any
            disable fork;
            if (ready_due[field] == due) begin
                model_ready[field] = 1'b1;
                ready_due[field]   = -1;
            end
        end
    end

    // assertion
    always @(negedge rst_n) begin
        model_en     = '0;
        model_trim   = {FIELDS{TRIM_RESET}};
        model_ready  = '0;
        for (int field = 0; field < FIELDS; field++)
            ready_due[field] = -1;
        release_edge = 64'sh7FFF_FFFF_FFFF_FFFF;
        checking     = 1'b1;
    end

    // Release leaves reset on the second rising edge that samples rst_n high (two-flop
    // synchroniser); both reference counts start on that edge. No release in this bench falls
    // on an edge.
    always @(posedge rst_n) begin
        release_edge = edges_done(now()) + 2;
        for (int field = 0; field < FIELDS; field++)
            settle_edge[field] = release_edge;
    end

    // writes, each to the one field that wdata[5] selects
    initial forever begin
        int field;
        wait (wr === 1'b1);
        @(posedge clk);
        if (wr === 1'b1 && rst_n === 1'b1 && edges_done(now()) > release_edge) begin
            field = wdata[5];
            if (wdata[3:0] !== model_trim[field])
                settle_edge[field] = edges_done(now());
            if (wdata[4] === 1'b1 && model_en[field] !== 1'b1)
                wake_edge[field] = edges_done(now());
            model_en[field]   = wdata[4];
            model_trim[field] = wdata[3:0];
            model_update(field, edges_done(now()));
        end
    end

    // scoreboard
    always @(out_en, out_trim, out_ready, model_en, model_trim, model_ready) if (checking) begin
        #CHECK_DELAY;
        for (int field = 0; field < FIELDS; field++)
            if ({out_en[field], out_trim[field], out_ready[field]} !==
                {model_en[field], model_trim[field], model_ready[field]})
                fail($sformatf("%s en %b trim %0d ready %b, model %b %0d %b", field_name(field),
                               out_en[field], out_trim[field], out_ready[field],
                               model_en[field], model_trim[field], model_ready[field]));
    end

    // =========================================================================
    // Rail model
    // =========================================================================
    // Settled/unsettled tracker of each rail's VOUT within 1% of its final value, driven by
    // that field's outputs. Each event pushes the settling time out and never pulls it in, so
    // a step in an unsettled reference waits for the later of the two. A trim step to or from
    // an unknown code counts as downward.
    real reference_settled [FIELDS];
    real enable_settled    [FIELDS];
    real reference_margin  [FIELDS];
    real enable_margin     [FIELDS];
    int  ready_rises       [FIELDS];

    // Reset forces EN low, so the rail counts as off from the assertion on.
    function automatic bit rail_usable(int field, real at);
        return out_en[field] === 1'b1 && rst_n === 1'b1 &&
               at >= reference_settled[field] && at >= enable_settled[field];
    endfunction

    function automatic real vout_final(int field);
        return VOUT_CODE_8 + (real'(out_trim[field]) - 8.0) * VOUT_STEP;
    endfunction

    for (genvar field = 0; field < FIELDS; field++) begin : rail
        logic [3:0] rail_trim;
        logic       rail_en;

        initial begin
            reference_settled[field] = POWER_ON_SETTLE;
            enable_settled[field]    = 0.0;
            reference_margin[field]  = 1e9;
            enable_margin[field]     = 1e9;
            ready_rises[field]       = 0;
        end

        always @(out_trim[field]) begin
            real settle;
            settle = ($isunknown(out_trim[field]) || $isunknown(rail_trim) || out_trim[field] < rail_trim)
                     ? TRIM_DOWN_SETTLE : TRIM_UP_SETTLE;
            if (seconds(now()) + settle > reference_settled[field])
                reference_settled[field] = seconds(now()) + settle;
            rail_trim = out_trim[field];
        end

        always @(out_en[field]) begin
            if (out_en[field] === 1'b1 && rail_en !== 1'b1)
                enable_settled[field] = seconds(now()) + ENABLE_SETTLE;
            rail_en = out_en[field];
        end

        always @(out_ready[field], out_en[field], out_trim[field], rst_n) begin : check
            real at;
            at = seconds(now());
            #CHECK_DELAY;
            if (out_ready[field] === 1'b1 && !rail_usable(field, at))
                fail($sformatf("%s ready high while VOUT is not within 1%% of %.3f V (reference settles at %.6f s, enable at %.6f s)",
                               field_name(field), vout_final(field), reference_settled[field], enable_settled[field]));
        end

        always @(posedge out_ready[field]) if (checking && out_ready[field] === 1'b1) begin
            ready_rises[field]++;
            if (seconds(now()) - reference_settled[field] < reference_margin[field])
                reference_margin[field] = seconds(now()) - reference_settled[field];
            if (seconds(now()) - enable_settled[field] < enable_margin[field])
                enable_margin[field] = seconds(now()) - enable_settled[field];
        end
    end

    // =========================================================================
    // Drivers
    // =========================================================================
    // Driver tasks start and end on a falling edge of clk, where inputs change. Only the
    // power-on reset starts at time 0.
    int     resets_in [FIELDS][4];
    int     resets_at [4];
    int     steps_down_ready       [FIELDS];
    int     steps_up_ready         [FIELDS];
    int     same_trim_ready        [FIELDS];
    int     en_toggles_settling    [FIELDS];
    int     writes_beside_ready    [FIELDS];
    int     writes_beside_settling [FIELDS];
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
        if (model_en[field] !== 1'b1)                                return EN_LOW;
        if (model_ready[field] === 1'b1)                             return IN_READY;
        if (edges_done(now()) < wake_edge[field] + WAKE_CYCLES)      return IN_WAKE;
        return IN_SETTLING;
    endfunction

    // A write that changes a field is counted against the state of the other field, to show
    // that the other field was ready or counting while it happened.
    task automatic write(int field, logic next_en, logic [3:0] next_trim);
        int other;
        other = FIELDS - 1 - field;
        if (model_ready[field] === 1'b1 && next_en === 1'b1) begin
            if (next_trim < model_trim[field])  steps_down_ready[field]++;
            if (next_trim > model_trim[field])  steps_up_ready[field]++;
            if (next_trim == model_trim[field]) same_trim_ready[field]++;
        end
        if (model_en[field] === 1'b1 && model_ready[field] !== 1'b1 && next_en !== model_en[field])
            en_toggles_settling[field]++;
        if (next_en !== model_en[field] || next_trim !== model_trim[field]) begin
            if (model_ready[other] === 1'b1)  writes_beside_ready[field]++;
            else if (model_en[other] === 1'b1) writes_beside_settling[field]++;
        end
        writes[field]++;
        wr    = 1'b1;
        wdata = {field == SYN, next_en, next_trim};
        cycles(1);
        wr    = 1'b0;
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

    // From the falling edge after a write, check ready low on the edge before the field's
    // reference count ends and high on the edge where it ends.
    task automatic expect_rise(int field, longint start_edge, string what);
        cycles(start_edge + REF_SETTLE_CYCLES - 1 - last_edge());
        expect_ready(field, 1'b0, {what, ", one cycle before the count ends"});
        cycles(1);
        expect_ready(field, 1'b1, {what, ", on the edge the count ends"});
    endtask

    // both counts started on one edge
    task automatic expect_rise_both(longint start_edge, string what);
        cycles(start_edge + REF_SETTLE_CYCLES - 1 - last_edge());
        for (int field = 0; field < FIELDS; field++)
            expect_ready(field, 1'b0, {what, ", one cycle before the count ends"});
        cycles(1);
        for (int field = 0; field < FIELDS; field++)
            expect_ready(field, 1'b1, {what, ", on the edge the count ends"});
    endtask

    function automatic int random_below(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // =========================================================================
    // Directed sequences
    // =========================================================================
    task automatic power_on();
        longint sync_edge;

        // from the unknown state at time 0, rst_n asserted 1 ns in, between edges
        rst_n = 1'bx;
        wr    = 1'bx;
        wdata = 6'bx;
        reset_pulse(1000 - HALF_PERIOD, 2, -HALF_PERIOD / 2);
        expect_reset("reset values");
        sync_edge = last_edge();
        write(RF, 1'b1, TRIM_RESET);
        expect_outputs(RF, 1'b1, TRIM_RESET, 1'b0, "en written high after power-on");
        expect_outputs(SYN, 1'b0, TRIM_RESET, 1'b0, "RF written high after power-on");
        write(SYN, 1'b1, TRIM_RESET);
        expect_outputs(SYN, 1'b1, TRIM_RESET, 1'b0, "en written high after power-on");
        expect_rise_both(sync_edge, "power-on");
    endtask

    // One field through its contract. The other field is left ready at its own code, and
    // every write here must leave it so.
    task automatic one_field(int field);
        longint     change_edge;
        int         other;
        logic [3:0] other_trim;
        other      = FIELDS - 1 - field;
        other_trim = model_trim[other];
        section    = {field_name(field), " trim changed while enabled"};
        expect_outputs(other, 1'b1, other_trim, 1'b1, "other field ready at the start");

        write(field, 1'b1, 4'd3);
        expect_outputs(field, 1'b1, 4'd3, 1'b0, "ready falls on the edge of a downward step");
        expect_outputs(other, 1'b1, other_trim, 1'b1, "other field through a downward step");
        expect_rise(field, last_edge(), "after code 8 -> 3");
        write(field, 1'b1, 4'd12);
        expect_outputs(field, 1'b1, 4'd12, 1'b0, "ready falls on the edge of an upward step");
        expect_outputs(other, 1'b1, other_trim, 1'b1, "other field through an upward step");
        expect_rise(field, last_edge(), "after code 3 -> 12");

        section = {field_name(field), " same trim written while ready"};
        write(field, 1'b1, 4'd12);
        expect_outputs(field, 1'b1, 4'd12, 1'b1, "same trim");
        write(field, 1'b1, 4'd12);
        write(field, 1'b1, 4'd12);
        cycles(4);
        expect_outputs(field, 1'b1, 4'd12, 1'b1, "three writes of the same trim");

        section = {field_name(field), " en toggled while ready"};
        write(field, 1'b0, 4'd12);
        expect_outputs(field, 1'b0, 4'd12, 1'b0, "ready falls on the edge en falls");
        expect_outputs(other, 1'b1, other_trim, 1'b1, "other field while en falls");
        cycles(3);
        write(field, 1'b1, 4'd12);
        expect_outputs(field, 1'b1, 4'd12, 1'b0, "ready low on the edge en rises");
        cycles(WAKE_CYCLES);
        expect_outputs(field, 1'b1, 4'd12, 1'b1, "ready after WAKE_CYCLES");
        write(field, 1'b0, 4'd12);
        write(field, 1'b1, 4'd12);
        expect_outputs(field, 1'b1, 4'd12, 1'b0, "en low for one cycle");
        cycles(WAKE_CYCLES);
        expect_ready(field, 1'b1, "ready after WAKE_CYCLES");

        section = {field_name(field), " writes during settling"};
        write(field, 1'b1, 4'd5);
        cycles(1000);
        write(field, 1'b1, 4'd14);
        change_edge = last_edge();
        cycles(REF_SETTLE_CYCLES / 2);
        write(field, 1'b1, 4'd14);
        expect_ready(field, 1'b0, "same trim while settling");
        cycles(10);
        write(field, 1'b0, 4'd14);
        cycles(100);
        write(field, 1'b1, 4'd14);
        expect_outputs(field, 1'b1, 4'd14, 1'b0, "en toggled while settling");
        cycles(change_edge + REF_SETTLE_CYCLES - 1 - last_edge());
        expect_ready(field, 1'b0, "one cycle before the count ends");
        write(field, 1'b1, 4'd13);
        expect_outputs(field, 1'b1, 4'd13, 1'b0, "trim changed on the edge the count ends");
        expect_rise(field, last_edge(), "after code 14 -> 13 on the last edge");

        section = {field_name(field), " en low through a trim step"};
        write(field, 1'b0, 4'd2);
        expect_outputs(field, 1'b0, 4'd2, 1'b0, "en low and code 13 -> 2 on one edge");
        cycles(1000);
        write(field, 1'b1, 4'd7);
        change_edge = last_edge();
        expect_outputs(field, 1'b1, 4'd7, 1'b0, "en high and code 2 -> 7 on one edge");
        cycles(REF_SETTLE_CYCLES / 2);
        write(field, 1'b0, 4'd7);
        cycles(10);
        write(field, 1'b1, 4'd7);
        expect_rise(field, change_edge, "after code 2 -> 7");
        expect_outputs(other, 1'b1, other_trim, 1'b1, "other field at the end");
    endtask

    // Writes to the two fields on neighbouring edges, so that a count reloaded or a ready
    // cleared in the wrong field moves a rise by one edge or drops a ready that must stay.
    task automatic two_fields();
        longint first_edge;

        section = "counts of the two fields";
        write(RF, 1'b1, 4'd5);
        first_edge = last_edge();
        write(SYN, 1'b1, 4'd10);
        expect_outputs(RF, 1'b1, 4'd5, 1'b0, "RF written on the edge before");
        expect_rise(RF, first_edge, "RF count, SYN written one edge later");
        expect_outputs(SYN, 1'b1, 4'd10, 1'b0, "SYN on the edge the RF count ends");
        expect_rise(SYN, first_edge + 1, "SYN count, written one edge after RF");

        section = "trim step on one field while both are ready";
        write(SYN, 1'b1, 4'd11);
        first_edge = last_edge();
        expect_outputs(SYN, 1'b1, 4'd11, 1'b0, "SYN step");
        expect_outputs(RF, 1'b1, 4'd5, 1'b1, "RF through the SYN step");
        cycles(REF_SETTLE_CYCLES / 2);
        write(RF, 1'b1, 4'd5);
        write(RF, 1'b0, 4'd5);
        expect_outputs(RF, 1'b0, 4'd5, 1'b0, "RF en low while SYN settles");
        write(RF, 1'b1, 4'd5);
        cycles(WAKE_CYCLES);
        expect_outputs(RF, 1'b1, 4'd5, 1'b1, "RF ready after its wake while SYN settles");
        expect_rise(SYN, first_edge, "SYN count through RF writes");
        write(RF, 1'b1, 4'd6);
        first_edge = last_edge();
        expect_outputs(RF, 1'b1, 4'd6, 1'b0, "RF step");
        expect_outputs(SYN, 1'b1, 4'd11, 1'b1, "SYN through the RF step");
        cycles(REF_SETTLE_CYCLES / 3);
        write(SYN, 1'b1, 4'd11);
        write(SYN, 1'b0, 4'd11);
        write(SYN, 1'b1, 4'd11);
        expect_rise(RF, first_edge, "RF count through SYN writes");

        section = "en dropped on one field while both are ready";
        write(RF, 1'b0, 4'd6);
        expect_outputs(RF, 1'b0, 4'd6, 1'b0, "RF en low");
        expect_outputs(SYN, 1'b1, 4'd11, 1'b1, "SYN while RF en falls");
        write(SYN, 1'b0, 4'd11);
        expect_outputs(SYN, 1'b0, 4'd11, 1'b0, "SYN en low");
        expect_outputs(RF, 1'b0, 4'd6, 1'b0, "RF while SYN en falls");
        write(SYN, 1'b1, 4'd11);
        cycles(WAKE_CYCLES);
        expect_outputs(SYN, 1'b1, 4'd11, 1'b1, "SYN ready after its wake");
        expect_outputs(RF, 1'b0, 4'd6, 1'b0, "RF still off");
        write(RF, 1'b1, 4'd6);
        expect_outputs(RF, 1'b1, 4'd6, 1'b0, "RF wake");
        cycles(WAKE_CYCLES);
        expect_outputs(RF, 1'b1, 4'd6, 1'b1, "RF ready after its wake");
        write(SYN, 1'b0, 4'd11);
        expect_outputs(RF, 1'b1, 4'd6, 1'b1, "RF while SYN en falls");

        section = "trim step on a field with en low";
        write(SYN, 1'b0, 4'd0);
        first_edge = last_edge();
        expect_outputs(RF, 1'b1, 4'd6, 1'b1, "RF through a SYN step with en low");
        write(SYN, 1'b1, 4'd0);
        expect_rise(SYN, first_edge, "SYN count started with en low");
    endtask

    task automatic resets();
        longint sync_edge, first_edge;

        section = "reset during the reference settling";
        write(RF, 1'b1, 4'd15);
        write(SYN, 1'b1, 4'd1);
        cycles(1000);
        reset_pulse(-HALF_PERIOD / 2, 2, -NEAR_EDGE);
        expect_reset("reset values");
        sync_edge = last_edge();
        write(RF, 1'b1, TRIM_RESET);
        write(SYN, 1'b1, TRIM_RESET);
        expect_rise_both(sync_edge, "after a release just before an edge");

        section = "reset while ready";
        reset_pulse(0, 1, NEAR_EDGE);
        expect_reset("reset values");
        sync_edge = last_edge();
        write(SYN, 1'b1, TRIM_RESET);
        write(RF, 1'b1, TRIM_RESET);
        expect_rise_both(sync_edge, "after a release just after an edge");

        section = "reset during the wake count";
        write(RF, 1'b0, TRIM_RESET);
        write(RF, 1'b1, TRIM_RESET);
        reset_pulse(-NEAR_EDGE, 1, HALF_PERIOD / 2);
        expect_reset("reset values");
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
        write(RF, 1'b1, 4'd3);
        first_edge = last_edge();
        expect_outputs(RF, 1'b1, 4'd3, 1'b0, "first write after the release edge");
        expect_outputs(SYN, 1'b0, TRIM_RESET, 1'b0, "SYN beside the first RF write");
        write(SYN, 1'b1, 4'd9);
        expect_rise(RF, first_edge, "after RF code 8 -> 3 on the first edge out of reset");
        expect_rise(SYN, first_edge + 1, "after SYN code 8 -> 9 on the next edge");
    endtask

    // =========================================================================
    // Random sequence
    // =========================================================================
    // Most gaps are a few cycles. Some end within two edges of a field's ready rise, some
    // just after it, so the full count runs out between operations.
    task automatic random_gap();
        int     pick, first;
        longint rise, gap;
        pick  = random_below(100);
        first = random_below(FIELDS);
        rise  = -1;
        for (int step = 0; step < FIELDS && rise < 0; step++)
            if (ready_due[(first + step) % FIELDS] >= 0)
                rise = edges_done(ready_due[(first + step) % FIELDS]);
        if (rise < 0 && pick >= 86) pick = 0;
        if (pick < 66 || pick >= 95) gap = random_below(5);
        else if (pick < 82)          gap = 5 + random_below(5000);
        else if (pick < 86)          gap = random_below(REF_SETTLE_CYCLES / 4);
        else if (pick < 91)          gap = rise - 1 - last_edge() + random_below(5) - 2;
        else                         gap = rise - last_edge() + random_below(8);
        cycles(gap < 0 ? 0 : gap);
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
        int     pick, field;
        longint last_due;
        section = "random sequence";
        for (int operation = 0; operation < RANDOM_OPERATIONS; operation++) begin
            random_gap();
            pick  = random_below(100);
            field = random_below(FIELDS);
            if (pick < 40)
                write(field, random_below(4) != 0,
                      random_below(3) == 0 ? model_trim[field] : 4'(random_below(16)));
            else if (pick < 55)
                write(field, !model_en[field], model_trim[field]);
            else if (pick < 65)
                repeat (2 + random_below(3)) begin
                    field = random_below(FIELDS);
                    write(field, random_below(4) != 0,
                          random_below(2) == 0 ? model_trim[field] : 4'(random_below(16)));
                end
            else if (pick < 75)
                write(field, 1'b1, model_trim[field]);
            else if (pick < 94)
                write(field, model_en[field], 4'(random_below(16)));
            else
                random_reset();
        end
        last_due = ready_due[RF] > ready_due[SYN] ? ready_due[RF] : ready_due[SYN];
        if (last_due >= 0)
            cycles(edges_done(last_due) - last_edge());
        cycles(4);
    endtask

    // =========================================================================
    // Coverage and results
    // =========================================================================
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
            require(resets_in[field][IN_SETTLING], {name, " reset during the reference settling"});
            require(resets_in[field][IN_WAKE], {name, " reset during the wake count"});
            require(resets_in[field][IN_READY], {name, " reset while ready"});
            require(resets_in[field][EN_LOW], {name, " reset with en low"});
            require(steps_down_ready[field], {name, " downward trim step while ready"});
            require(steps_up_ready[field], {name, " upward trim step while ready"});
            require(same_trim_ready[field], {name, " same trim written while ready"});
            require(en_toggles_settling[field], {name, " en toggled while settling"});
            require(writes_beside_ready[field], {name, " written while the other field is ready"});
            require(writes_beside_settling[field], {name, " written while the other field is settling"});
            require(ready_rises[field], {name, " ready rise"});
        end
        require(resets_at[BETWEEN_EDGES], "reset asserted between edges");
        require(resets_at[BEFORE_EDGE], "reset asserted just before an edge");
        require(resets_at[AT_EDGE], "reset asserted on an edge");
        require(resets_at[AFTER_EDGE], "reset asserted just after an edge");

        for (int field = 0; field < FIELDS; field++) begin
            $display("trimreg_tb: %s: %0d writes, %0d ready rises", field_name(field), writes[field],
                     ready_rises[field]);
            $display("trimreg_tb: %s: resets in settling %0d, wake %0d, ready %0d, en low %0d", field_name(field),
                     resets_in[field][IN_SETTLING], resets_in[field][IN_WAKE], resets_in[field][IN_READY],
                     resets_in[field][EN_LOW]);
            $display("trimreg_tb: %s: trim steps while ready %0d down, %0d up; same trim while ready %0d",
                     field_name(field), steps_down_ready[field], steps_up_ready[field], same_trim_ready[field]);
            $display("trimreg_tb: %s: writes while the other field is ready %0d, settling %0d", field_name(field),
                     writes_beside_ready[field], writes_beside_settling[field]);
            $display("trimreg_tb: %s: smallest margin of a ready rise over the modelled rail %.3f s (reference), %.3f us (enable)",
                     field_name(field), reference_margin[field], enable_margin[field] * 1e6);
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
    end

endmodule
