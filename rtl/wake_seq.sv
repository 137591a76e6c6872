// ============================================================================
//  wake_seq.sv    wake-up sequencer with its own clock gate
// ============================================================================

module wake_seq #(
    parameter int N_FAST  = 8,
    parameter int N_READY = 45
) (
    input  logic CLK,
    input  logic PD,
    input  logic BIASOK,
    output logic FASTCHG,
    output logic READY
);

    localparam int SYNC_STAGES = 2;
    localparam int WIDTH       = $clog2(N_READY + 1);

    // Parameter checks
    if (N_FAST < 1 || N_FAST >= N_READY)
        $error("wake_seq: N_FAST must lie between 1 and N_READY - 1");
    if (N_READY + SYNC_STAGES > 100)
        $error("wake_seq: READY must rise within 100 cycles of the reset release");

    logic                   reset_n;
    logic [SYNC_STAGES-1:0] sync;
    logic                   released;
    logic                   count_enable;
    logic                   gated_clock;
    logic [WIDTH-1:0]       count;

    assign reset_n = BIASOK & ~PD;

    // Reset-release synchroniser
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)
            sync <= '0;
        else
            sync <= {sync[SYNC_STAGES-2:0], 1'b1};

    assign released = sync[SYNC_STAGES-1];

    // Counter clock gate
    assign count_enable = released & ~READY;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (CLK),
        .GATE (count_enable),
        .GCLK (gated_clock)
    );

    // Counter and outputs
    // The counter leaves reset asynchronously to its clock. This is safe because
    // the gate holds the clock off until the synchroniser has released.
    always_ff @(posedge gated_clock or negedge reset_n)
        if (!reset_n) begin
            count   <= '0;
            FASTCHG <= 1'b1;
            READY   <= 1'b0;
        end else begin
            // Counting only while released keeps D equal to Q when the reset
            // lifts, so the kit's flip-flop models stay known at gate level
            // even if the gated clock is still unknown then.
            count <= count + WIDTH'(released);
            if (count == WIDTH'(N_FAST - 1))
                FASTCHG <= 1'b0;
            if (count == WIDTH'(N_READY - 1))
                READY <= 1'b1;
        end

endmodule
