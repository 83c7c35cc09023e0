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

    // 32.768 kHz, half period rounded to 1 ps
    localparam longint HALF_PERIOD = 15258789;
    localparam longint PERIOD      = 2 * HALF_PERIOD;
    localparam longint NEAR_EDGE   = 1;
    localparam longint CHECK_DELAY = 1000;

    // ss, 1.6 V, 0 C, extracted reference, longest of five mismatch samples (ref_start)
    // and the nominal wake
    localparam real POWER_ON_SETTLE  = 36.5;      // s, PW within 1% of its tap
    localparam real TRIM_DOWN_SETTLE = 7.19;      // s, code 15 -> 0
    localparam real TRIM_UP_SETTLE   = 0.123;     // s, code 0 -> 15
    localparam real ENABLE_SETTLE    = 1.65e-6;   // s, VOUT within 1% after EN rises
    localparam real VOUT_CODE_8      = 1.2;       // V
    localparam real VOUT_STEP        = 12e-3;     // V per code

    // Fixed seed, so every run draws the same random sequence.
    localparam int RANDOM_SEED       = 20117;
    localparam int RANDOM_OPERATIONS = 300;

    localparam int LISTED_FAILURES   = 20;
    localparam real TIME_LIMIT       = 3000.0;    // s of simulated time

    // reset states and phases
    localparam int IN_SETTLING = 0, IN_WAKE = 1, IN_READY = 2, EN_LOW = 3;
    localparam int BETWEEN_EDGES = 0, BEFORE_EDGE = 1, AT_EDGE = 2, AFTER_EDGE = 3;

    // =========================================================================
    // Register under test
    // =========================================================================
    logic       clk = 1'b0;
    logic       rst_n;
    logic       wr;
    logic [4:0] wdata;
    logic       en;
    logic [3:0] trim;
    logic       ready;

    trimreg dut (
        .clk   (clk),
        .rst_n (rst_n),
        .wr    (wr),
        .wdata (wdata),
        .en    (en),
        .trim  (trim),
        .ready (ready)
    );

    initial forever begin
        #HALF_PERIOD clk = 1'b1;
        #HALF_PERIOD clk = 1'b0;
    end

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
        if ($isunknown(en) || $isunknown(trim) || $isunknown(ready)) begin
            reset_unknowns++;
            note($sformatf("%s: en %b trim %b ready %b", what, en, trim, ready));
        end
    endtask

    task automatic expect_outputs(logic want_en, logic [3:0] want_trim, logic want_ready, string what);
        if ({en, trim, ready} !== {want_en, want_trim, want_ready})
            fail($sformatf("%s: en %b trim %0d ready %b, contract %b %0d %b",
                           what, en, trim, ready, want_en, want_trim, want_ready));
    endtask

    task automatic expect_ready(logic want, string what);
        if (ready !== want) fail($sformatf("%s: ready %b, contract %b", what, ready, want));
    endtask

    // =========================================================================
    // Reference model of the contract
    // =========================================================================
    // The model acts on events only (writes, reset, a timer for the ready rise), because a
    // process woken on every clock edge would cost a third of the run time.
    logic       model_en;
    logic [3:0] model_trim;
    logic       model_ready;
    logic       checking     = 1'b0;
    longint     release_edge = 64'sh7FFF_FFFF_FFFF_FFFF;
    longint     settle_edge  = 0;
    longint     wake_edge    = 0;
    longint     ready_due    = -1;

    function automatic longint rise_edge();
        return (wake_edge + WAKE_CYCLES > settle_edge + REF_SETTLE_CYCLES)
               ? wake_edge + WAKE_CYCLES : settle_edge + REF_SETTLE_CYCLES;
    endfunction

    task automatic ready_timer();
        longint due;
        due = ready_due;
        if (due < now()) return;
        #(due - now());
        if (ready_due == due) begin
            model_ready = 1'b1;
            ready_due   = -1;
        end
    endtask

    task automatic model_update(longint edge_index);
        ready_due = -1;
        if (model_en !== 1'b1)
            model_ready = 1'b0;
        else if (edge_index >= rise_edge())
            model_ready = 1'b1;
        else begin
            model_ready = 1'b0;
            ready_due   = edge_time(rise_edge());
            fork
                ready_timer();
            join_none
        end
    endtask

    // assertion
    always @(negedge rst_n) begin
        model_en     = 1'b0;
        model_trim   = TRIM_RESET;
        model_ready  = 1'b0;
        ready_due    = -1;
        release_edge = 64'sh7FFF_FFFF_FFFF_FFFF;
        checking     = 1'b1;
    end

    // Release leaves reset on the second rising edge that samples rst_n high (two-flop
    // synchroniser); the reference count starts on that edge. No release in this bench falls
    // on an edge.
    always @(posedge rst_n) begin
        release_edge = edges_done(now()) + 2;
        settle_edge  = release_edge;
    end

    // writes
    initial forever begin
        wait (wr === 1'b1);
        @(posedge clk);
        if (wr === 1'b1 && rst_n === 1'b1 && edges_done(now()) > release_edge) begin
            if (wdata[3:0] !== model_trim)
                settle_edge = edges_done(now());
            if (wdata[4] === 1'b1 && model_en !== 1'b1)
                wake_edge = edges_done(now());
            model_en   = wdata[4];
            model_trim = wdata[3:0];
            model_update(edges_done(now()));
        end
    end

    // scoreboard
    always @(en, trim, ready, model_en, model_trim, model_ready) if (checking) begin
        #CHECK_DELAY;
        if ({en, trim, ready} !== {model_en, model_trim, model_ready})
            fail($sformatf("en %b trim %0d ready %b, model %b %0d %b",
                           en, trim, ready, model_en, model_trim, model_ready));
    end

    // =========================================================================
    // Rail model
    // =========================================================================
    // Settled/unsettled tracker of VOUT within 1% of its final value, driven by trimreg's
    // outputs. Each event pushes the settling time out and never pulls it in, so a step in an
    // unsettled reference waits for the later of the two. A trim step to or from an unknown
    // code counts as downward.
    real        reference_settled = POWER_ON_SETTLE;
    real        enable_settled    = 0.0;
    logic [3:0] rail_trim;
    logic       rail_en;
    real        reference_margin  = 1e9;
    real        enable_margin     = 1e9;

    always @(trim) begin
        real settle;
        settle = ($isunknown(trim) || $isunknown(rail_trim) || trim < rail_trim)
                 ? TRIM_DOWN_SETTLE : TRIM_UP_SETTLE;
        if (seconds(now()) + settle > reference_settled)
            reference_settled = seconds(now()) + settle;
        rail_trim = trim;
    end

    always @(en) begin
        if (en === 1'b1 && rail_en !== 1'b1)
            enable_settled = seconds(now()) + ENABLE_SETTLE;
        rail_en = en;
    end

    // Reset forces EN low, so the rail counts as off from the assertion on.
    function automatic bit rail_usable(real at);
        return en === 1'b1 && rst_n === 1'b1 && at >= reference_settled && at >= enable_settled;
    endfunction

    function automatic real vout_final();
        return VOUT_CODE_8 + (real'(trim) - 8.0) * VOUT_STEP;
    endfunction

    always @(ready, en, trim, rst_n) begin : rail_check
        real at;
        at = seconds(now());
        #CHECK_DELAY;
        if (ready === 1'b1 && !rail_usable(at))
            fail($sformatf("ready high while VOUT is not within 1%% of %.3f V (reference settles at %.6f s, enable at %.6f s)",
                           vout_final(), reference_settled, enable_settled));
    end

    int ready_rises = 0;

    always @(posedge ready) if (checking && ready === 1'b1) begin
        ready_rises++;
        if (seconds(now()) - reference_settled < reference_margin)
            reference_margin = seconds(now()) - reference_settled;
        if (seconds(now()) - enable_settled < enable_margin)
            enable_margin = seconds(now()) - enable_settled;
    end

    // =========================================================================
    // Drivers
    // =========================================================================
    // Driver tasks start and end on a falling edge of clk, where inputs change. Only the
    // power-on reset starts at time 0.
    int     resets_in [4];
    int     resets_at [4];
    int     steps_down_ready    = 0;
    int     steps_up_ready      = 0;
    int     same_trim_ready     = 0;
    int     en_toggles_settling = 0;
    int     writes              = 0;
    integer seed                = RANDOM_SEED;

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

    function automatic int model_state();
        if (model_en !== 1'b1)                              return EN_LOW;
        if (model_ready === 1'b1)                           return IN_READY;
        if (edges_done(now()) < wake_edge + WAKE_CYCLES)    return IN_WAKE;
        return IN_SETTLING;
    endfunction

    task automatic write(logic next_en, logic [3:0] next_trim);
        if (model_ready === 1'b1 && next_en === 1'b1 && next_trim < model_trim) steps_down_ready++;
        if (model_ready === 1'b1 && next_en === 1'b1 && next_trim > model_trim) steps_up_ready++;
        if (model_ready === 1'b1 && next_en === 1'b1 && next_trim == model_trim) same_trim_ready++;
        if (model_en === 1'b1 && model_ready !== 1'b1 && next_en !== model_en) en_toggles_settling++;
        writes++;
        wr    = 1'b1;
        wdata = {next_en, next_trim};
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
        resets_in[model_state()]++;
        resets_at[assert_offset == 0 ? AT_EDGE :
                  assert_offset == -NEAR_EDGE ? BEFORE_EDGE :
                  assert_offset == NEAR_EDGE ? AFTER_EDGE : BETWEEN_EDGES]++;
        rst_n = 1'b0;
        wr    = 1'bx;
        wdata = 5'bx;
        #CHECK_DELAY check_known("after reset asserted");

        advance_to(release_time);
        rst_n = 1'b1;
        wr    = 1'b0;
        wdata = {1'b0, TRIM_RESET};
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

    // From the falling edge after a write, check ready low on the edge before the reference
    // count ends and high on the edge where it ends.
    task automatic expect_rise(longint start_edge, string what);
        cycles(start_edge + REF_SETTLE_CYCLES - 1 - last_edge());
        expect_ready(1'b0, {what, ", one cycle before the count ends"});
        cycles(1);
        expect_ready(1'b1, {what, ", on the edge the count ends"});
    endtask

    function automatic int random_below(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // =========================================================================
    // Directed sequences
    // =========================================================================
    task automatic directed();
        longint change_edge, sync_edge;

        // from the unknown state at time 0, rst_n asserted 1 ns in, between edges
        rst_n = 1'bx;
        wr    = 1'bx;
        wdata = 5'bx;
        reset_pulse(1000 - HALF_PERIOD, 2, -HALF_PERIOD / 2);
        expect_outputs(1'b0, TRIM_RESET, 1'b0, "reset values");
        sync_edge = last_edge();
        write(1'b1, TRIM_RESET);
        expect_outputs(1'b1, TRIM_RESET, 1'b0, "en written high after power-on");
        expect_rise(sync_edge, "power-on");

        section = "trim changed while enabled";
        write(1'b1, 4'd3);
        expect_outputs(1'b1, 4'd3, 1'b0, "ready falls on the edge of a downward step");
        expect_rise(last_edge(), "after code 8 -> 3");
        write(1'b1, 4'd12);
        expect_outputs(1'b1, 4'd12, 1'b0, "ready falls on the edge of an upward step");
        expect_rise(last_edge(), "after code 3 -> 12");

        section = "same trim written while ready";
        write(1'b1, 4'd12);
        expect_outputs(1'b1, 4'd12, 1'b1, "same trim");
        write(1'b1, 4'd12);
        write(1'b1, 4'd12);
        cycles(4);
        expect_outputs(1'b1, 4'd12, 1'b1, "three writes of the same trim");

        section = "en toggled while ready";
        write(1'b0, 4'd12);
        expect_outputs(1'b0, 4'd12, 1'b0, "ready falls on the edge en falls");
        cycles(3);
        write(1'b1, 4'd12);
        expect_outputs(1'b1, 4'd12, 1'b0, "ready low on the edge en rises");
        cycles(WAKE_CYCLES);
        expect_outputs(1'b1, 4'd12, 1'b1, "ready after WAKE_CYCLES");
        write(1'b0, 4'd12);
        write(1'b1, 4'd12);
        expect_outputs(1'b1, 4'd12, 1'b0, "en low for one cycle");
        cycles(WAKE_CYCLES);
        expect_ready(1'b1, "ready after WAKE_CYCLES");

        section = "writes during settling";
        write(1'b1, 4'd5);
        cycles(1000);
        write(1'b1, 4'd14);
        change_edge = last_edge();
        cycles(REF_SETTLE_CYCLES / 2);
        write(1'b1, 4'd14);
        expect_ready(1'b0, "same trim while settling");
        cycles(10);
        write(1'b0, 4'd14);
        cycles(100);
        write(1'b1, 4'd14);
        expect_outputs(1'b1, 4'd14, 1'b0, "en toggled while settling");
        cycles(change_edge + REF_SETTLE_CYCLES - 1 - last_edge());
        expect_ready(1'b0, "one cycle before the count ends");
        write(1'b1, 4'd13);
        expect_outputs(1'b1, 4'd13, 1'b0, "trim changed on the edge the count ends");
        expect_rise(last_edge(), "after code 14 -> 13 on the last edge");

        section = "en low through a trim step";
        write(1'b0, 4'd2);
        expect_outputs(1'b0, 4'd2, 1'b0, "en low and code 13 -> 2 on one edge");
        cycles(1000);
        write(1'b1, 4'd7);
        change_edge = last_edge();
        expect_outputs(1'b1, 4'd7, 1'b0, "en high and code 2 -> 7 on one edge");
        cycles(REF_SETTLE_CYCLES / 2);
        write(1'b0, 4'd7);
        cycles(10);
        write(1'b1, 4'd7);
        expect_rise(change_edge, "after code 2 -> 7");

        section = "reset during the reference settling";
        write(1'b1, 4'd15);
        cycles(1000);
        reset_pulse(-HALF_PERIOD / 2, 2, -NEAR_EDGE);
        expect_outputs(1'b0, TRIM_RESET, 1'b0, "reset values");
        sync_edge = last_edge();
        write(1'b1, TRIM_RESET);
        expect_rise(sync_edge, "after a release just before an edge");

        section = "reset while ready";
        reset_pulse(0, 1, NEAR_EDGE);
        expect_outputs(1'b0, TRIM_RESET, 1'b0, "reset values");
        sync_edge = last_edge();
        write(1'b1, TRIM_RESET);
        expect_rise(sync_edge, "after a release just after an edge");

        section = "reset during the wake count";
        write(1'b0, TRIM_RESET);
        write(1'b1, TRIM_RESET);
        reset_pulse(-NEAR_EDGE, 1, HALF_PERIOD / 2);
        expect_outputs(1'b0, TRIM_RESET, 1'b0, "reset values");

        section = "reset with en low";
        write(1'b0, 4'd11);
        cycles(3);
        reset_pulse(NEAR_EDGE, 3, HALF_PERIOD / 3);
        expect_outputs(1'b0, TRIM_RESET, 1'b0, "reset values");
        reset_pulse(-HALF_PERIOD / 2, 0, -HALF_PERIOD / 4);
        expect_outputs(1'b0, TRIM_RESET, 1'b0, "reset pulse between two edges");

        section = "writes on the synchroniser edges";
        reset_pulse(HALF_PERIOD / 4, 1, HALF_PERIOD / 2, 1'b0);
        write(1'b1, 4'd3);
        expect_outputs(1'b0, TRIM_RESET, 1'b0, "write on the first edge after release");
        reset_pulse(-HALF_PERIOD / 3, 0, -HALF_PERIOD / 5, 1'b0);
        write(1'b1, 4'd3);
        expect_outputs(1'b0, TRIM_RESET, 1'b0, "write on the release edge");
        write(1'b1, 4'd3);
        expect_outputs(1'b1, 4'd3, 1'b0, "first write after the release edge");
        expect_rise(last_edge(), "after code 8 -> 3 on the first edge out of reset");
    endtask

    // =========================================================================
    // Random sequence
    // =========================================================================
    // Most gaps are a few cycles. Some end within two edges of the ready rise, some just after
    // it, so the full count runs out between operations.
    task automatic random_gap();
        int     pick;
        longint rise, gap;
        pick = random_below(100);
        rise = (ready_due >= 0) ? edges_done(ready_due) : -1;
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
        int pick;
        section = "random sequence";
        for (int operation = 0; operation < RANDOM_OPERATIONS; operation++) begin
            random_gap();
            pick = random_below(100);
            if (pick < 40)
                write(random_below(4) != 0, random_below(3) == 0 ? model_trim : 4'(random_below(16)));
            else if (pick < 55)
                write(!model_en, model_trim);
            else if (pick < 65)
                repeat (2 + random_below(3))
                    write(random_below(4) != 0, random_below(2) == 0 ? model_trim : 4'(random_below(16)));
            else if (pick < 75)
                write(1'b1, model_trim);
            else if (pick < 94)
                write(model_en, 4'(random_below(16)));
            else
                random_reset();
        end
        if (ready_due >= 0)
            cycles(edges_done(ready_due) - last_edge());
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
        directed();
        random_sequence();

        section = "coverage";
        require(resets_in[IN_SETTLING], "reset during the reference settling");
        require(resets_in[IN_WAKE], "reset during the wake count");
        require(resets_in[IN_READY], "reset while ready");
        require(resets_in[EN_LOW], "reset with en low");
        require(resets_at[BETWEEN_EDGES], "reset asserted between edges");
        require(resets_at[BEFORE_EDGE], "reset asserted just before an edge");
        require(resets_at[AT_EDGE], "reset asserted on an edge");
        require(resets_at[AFTER_EDGE], "reset asserted just after an edge");
        require(steps_down_ready, "downward trim step while ready");
        require(steps_up_ready, "upward trim step while ready");
        require(same_trim_ready, "same trim written while ready");
        require(en_toggles_settling, "en toggled while settling");
        require(ready_rises, "ready rise");

        $display("trimreg_tb: %0d writes, %0d ready rises, seed %0d", writes, ready_rises, RANDOM_SEED);
        $display("trimreg_tb: resets in settling %0d, wake %0d, ready %0d, en low %0d",
                 resets_in[IN_SETTLING], resets_in[IN_WAKE], resets_in[IN_READY], resets_in[EN_LOW]);
        $display("trimreg_tb: resets asserted between edges %0d, before %0d, at %0d, after %0d",
                 resets_at[BETWEEN_EDGES], resets_at[BEFORE_EDGE], resets_at[AT_EDGE], resets_at[AFTER_EDGE]);
        $display("trimreg_tb: trim steps while ready %0d down, %0d up; same trim while ready %0d",
                 steps_down_ready, steps_up_ready, same_trim_ready);
        $display("trimreg_tb: smallest margin of a ready rise over the modelled rail %.3f s (reference), %.3f us (enable)",
                 reference_margin, enable_margin * 1e6);
        $display("trimreg_tb: simulated %.1f s", seconds(now()));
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
