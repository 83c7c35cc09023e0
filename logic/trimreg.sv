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
    input  logic [4:0] wdata,
    output logic       en,
    output logic [3:0] trim,
    output logic       ready
);

    localparam int unsigned REF_BITS  = $clog2(REF_SETTLE_CYCLES + 1);
    localparam int unsigned WAKE_BITS = $clog2(WAKE_CYCLES + 1);
    localparam logic [3:0]  TRIM_RESET = 4'd8;

    // reset synchroniser
    // Assertion reaches every register at once; release waits two edges of clk.
    logic [1:0] rst_pipe;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_pipe <= 2'b00;
        else        rst_pipe <= {rst_pipe[0], 1'b1};

    assign rst_sync_n = rst_pipe[1];

    // next state
    logic                 en_next;
    logic [3:0]           trim_next;
    logic [REF_BITS-1:0]  ref_count, ref_next;
    logic [WAKE_BITS-1:0] wake_count, wake_next;

    assign en_next   = wr ? wdata[4]   : en;
    assign trim_next = wr ? wdata[3:0] : trim;

    always_comb begin
        if (trim_next != trim)
            ref_next = REF_BITS'(REF_SETTLE_CYCLES);
        else if (ref_count != 0)
            ref_next = ref_count - 1'b1;
        else
            ref_next = ref_count;

        if (en_next && !en)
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
            en         <= 1'b0;
            trim       <= TRIM_RESET;
            ref_count  <= REF_BITS'(REF_SETTLE_CYCLES);
            wake_count <= WAKE_BITS'(WAKE_CYCLES);
            ready      <= 1'b0;
        end else begin
            en         <= en_next;
            trim       <= trim_next;
            ref_count  <= ref_next;
            wake_count <= wake_next;
            ready      <= en_next && ref_next == 0 && wake_next == 0;
        end

endmodule
