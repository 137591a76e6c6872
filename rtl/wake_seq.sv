// ============================================================================
//  wake_seq.sv    wake-up sequencer with its own clock stop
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
    logic                   sequencer_clock;
    logic [SYNC_STAGES-1:0] sync;
    logic                   released;
    logic [WIDTH-1:0]       count;

    assign reset_n = BIASOK & ~PD;

    // Clock stop
    // The flops see CLK only from the reset release until READY, so the
    // sequencer draws no clock power in power-down or while the buffer tracks.
    // The stop holds its output high. READY rises just after a rising edge,
    // while CLK is still high, and a reset reaches the flops before the clock
    // that it raises, so the stop never makes an edge that counts.
    sky130_fd_sc_hd__or3b_1 clock_stop (
        .A   (CLK),
        .B   (READY),
        .C_N (reset_n),
        .X   (sequencer_clock)
    );

    // Reset-release synchroniser
    always_ff @(posedge sequencer_clock or negedge reset_n)
        if (!reset_n)
            sync <= '0;
        else
            sync <= {sync[SYNC_STAGES-2:0], 1'b1};

    assign released = sync[SYNC_STAGES-1];

    // Counter and outputs
    always_ff @(posedge sequencer_clock or negedge reset_n)
        if (!reset_n) begin
            count   <= '0;
            FASTCHG <= 1'b1;
            READY   <= 1'b0;
        end else if (released) begin
            count <= count + 1'b1;
            if (count == WIDTH'(N_FAST - 1))
                FASTCHG <= 1'b0;
            if (count == WIDTH'(N_READY - 1))
                READY <= 1'b1;
        end

endmodule
