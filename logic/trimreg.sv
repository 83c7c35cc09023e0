// =============================================================================
// trimreg.sv  always-on enable and trim register with ready
// =============================================================================
module trimreg #(
    parameter int unsigned REF_SETTLE_CYCLES = 1572864,  // 48.0 s at 32.768 kHz
    parameter int unsigned WAKE_CYCLES       = 1         // 30.5 us at 32.768 kHz
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wr,
    input  logic [5:0] wdata,
    output logic       en,
    output logic [3:0] trim,
    output logic       ready,
    output logic       en_syn,
    output logic [3:0] trim_syn,
    output logic       ready_syn
);

    localparam int unsigned REF_BITS   = $clog2(REF_SETTLE_CYCLES + 1);
    localparam int unsigned WAKE_BITS  = $clog2(WAKE_CYCLES + 1);
    localparam logic [3:0]  TRIM_RESET = 4'd8;

    // fields of the two rails, selected by wdata[5]
    localparam int unsigned FIELDS = 2;
    localparam int unsigned RF     = 0;
    localparam int unsigned SYN    = 1;

    // reset synchroniser
    // Assertion reaches every register at once; release waits two edges of clk.
    logic [1:0] rst_pipe;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_pipe <= 2'b00;
        else        rst_pipe <= {rst_pipe[0], 1'b1};

    assign rst_sync_n = rst_pipe[1];

    // field state
    logic [FIELDS-1:0]                field_en, field_ready;
    logic [FIELDS-1:0][3:0]           field_trim;
    logic [FIELDS-1:0][REF_BITS-1:0]  ref_count;
    logic [FIELDS-1:0][WAKE_BITS-1:0] wake_count;

    // write port
    logic       write_field, write_en;
    logic [3:0] write_trim;

    assign {write_field, write_en, write_trim} = wdata;

    // next state
    // A write loads only the field it selects; the other field keeps counting.
    logic [FIELDS-1:0]                en_next, ready_next;
    logic [FIELDS-1:0][3:0]           trim_next;
    logic [FIELDS-1:0][REF_BITS-1:0]  ref_next;
    logic [FIELDS-1:0][WAKE_BITS-1:0] wake_next;

    always_comb
        for (int field = 0; field < FIELDS; field++) begin
            en_next[field]   = (wr && write_field == field) ? write_en   : field_en[field];
            trim_next[field] = (wr && write_field == field) ? write_trim : field_trim[field];

            if (trim_next[field] != field_trim[field])
                ref_next[field] = REF_BITS'(REF_SETTLE_CYCLES);
            else if (ref_count[field] != 0)
                ref_next[field] = ref_count[field] - 1'b1;
            else
                ref_next[field] = ref_count[field];

            if (en_next[field] && !field_en[field])
                wake_next[field] = WAKE_BITS'(WAKE_CYCLES);
            else if (wake_count[field] != 0)
                wake_next[field] = wake_count[field] - 1'b1;
            else
                wake_next[field] = wake_count[field];

            ready_next[field] = en_next[field] && ref_next[field] == 0 && wake_next[field] == 0;
        end

    // registers
    // ready is registered from the next state, so it falls on the edge that clears en
    // or changes trim, never one cycle later.
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            field_en    <= '0;
            field_trim  <= {FIELDS{TRIM_RESET}};
            ref_count   <= {FIELDS{REF_BITS'(REF_SETTLE_CYCLES)}};
            wake_count  <= {FIELDS{WAKE_BITS'(WAKE_CYCLES)}};
            field_ready <= '0;
        end else begin
            field_en    <= en_next;
            field_trim  <= trim_next;
            ref_count   <= ref_next;
            wake_count  <= wake_next;
            field_ready <= ready_next;
        end

    // outputs
    assign en        = field_en[RF];
    assign trim      = field_trim[RF];
    assign ready     = field_ready[RF];
    assign en_syn    = field_en[SYN];
    assign trim_syn  = field_trim[SYN];
    assign ready_syn = field_ready[SYN];

endmodule
