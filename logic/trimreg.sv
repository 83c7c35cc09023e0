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

    // write port
    logic       write_field, write_en;
    logic [3:0] write_trim;

    assign {write_field, write_en, write_trim} = wdata;

    // fields
    // A write loads only the field it selects; the other field keeps counting.
    wire [FIELDS-1:0]      field_en, field_ready;
    wire [FIELDS-1:0][3:0] field_trim;

    for (genvar field = 0; field < FIELDS; field++) begin : rail
        logic                 selected;
        logic                 en_reg, en_next, ready_reg;
        logic [3:0]           trim_reg, trim_next;
        logic [REF_BITS-1:0]  ref_count, ref_next;
        logic [WAKE_BITS-1:0] wake_count, wake_next;

        // next state
        assign selected  = wr && write_field == field;
        assign en_next   = selected ? write_en   : en_reg;
        assign trim_next = selected ? write_trim : trim_reg;

        always_comb begin
            if (trim_next != trim_reg)
                ref_next = REF_BITS'(REF_SETTLE_CYCLES);
            else if (ref_count != 0)
                ref_next = ref_count - 1'b1;
            else
                ref_next = ref_count;

            if (en_next && !en_reg)
                wake_next = WAKE_BITS'(WAKE_CYCLES);
            else if (wake_count != 0)
                wake_next = wake_count - 1'b1;
            else
                wake_next = wake_count;
        end

        // registers
        // ready is registered from the next state, so it falls on the edge that clears en
        // or changes trim, never one cycle later.
        always_ff @(posedge clk or negedge rst_sync_n)
            if (!rst_sync_n) begin
                en_reg     <= 1'b0;
                trim_reg   <= TRIM_RESET;
                ref_count  <= REF_BITS'(REF_SETTLE_CYCLES);
                wake_count <= WAKE_BITS'(WAKE_CYCLES);
                ready_reg  <= 1'b0;
            end else begin
                en_reg     <= en_next;
                trim_reg   <= trim_next;
                ref_count  <= ref_next;
                wake_count <= wake_next;
                ready_reg  <= en_next && ref_next == 0 && wake_next == 0;
            end

        assign field_en[field]    = en_reg;
        assign field_trim[field]  = trim_reg;
        assign field_ready[field] = ready_reg;
    end

    // outputs
    assign en        = field_en[RF];
    assign trim      = field_trim[RF];
    assign ready     = field_ready[RF];
    assign en_syn    = field_en[SYN];
    assign trim_syn  = field_trim[SYN];
    assign ready_syn = field_ready[SYN];

endmodule
