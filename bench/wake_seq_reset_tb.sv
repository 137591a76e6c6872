// ============================================================================
//  wake_seq_reset_tb.sv    power-up reset test of the wake-up sequencer
// ============================================================================
`timescale 1ns / 100fs

module wake_seq_reset_tb;

    // ------------------------------------------------------------------------
    //  Runs
    // ------------------------------------------------------------------------
    // Each run has a sequencer of its own, so that every one starts from
    // unknown registers. The run number picks the levels of CLK, PD and BIASOK
    // at power-up, the input that applies the reset, and the clock during it.
    localparam int PATTERNS = 8;     // CLK, PD and BIASOK at power-up
    localparam int RESETS   = 3;     // by PD, by BIASOK, by both
    localparam int CLOCKS   = 3;     // running, held at its power-up level, held at the other
    localparam int RUNS     = PATTERNS * RESETS * CLOCKS;

    localparam real HALF_PERIOD   = 10.0;      // ns, 50 MHz
    localparam real SETTLE        = 0.0005;    // ns
    localparam real POWER_UP      = 1.0;       // ns
    localparam real RESET_AT      = 51.0;      // ns
    localparam real RESET_LENGTH  = 100.0;     // ns
    localparam int  RESET_HALVES  = 10;        // half periods in reset with the clock running
    localparam int  WAKE_HALVES   = 120;       // half periods after the release
    localparam real SAMPLE        = 1.0;       // ns
    localparam int  SAMPLES       = 1500;

    logic [RUNS-1:0] clk;
    logic [RUNS-1:0] pd;
    logic [RUNS-1:0] biasok;
    wire  [RUNS-1:0] fastchg;
    wire  [RUNS-1:0] ready;

    bit   [RUNS-1:0] checking;
    bit   [RUNS-1:0] fastchg_unknown;
    bit   [RUNS-1:0] ready_unknown;
    int              samples_taken;

    function automatic string describe(input int run);
        int    pattern, reset, clock;
        string text;
        pattern = run % PATTERNS;
        reset   = (run / PATTERNS) % RESETS;
        clock   = run / (PATTERNS * RESETS);
        text = $sformatf("run %0d (CLK %0d, PD %0d, BIASOK %0d at power-up, reset by ", run,
                         pattern[2], pattern[1], pattern[0]);
        case (reset)
            0:       text = {text, "PD"};
            1:       text = {text, "BIASOK"};
            default: text = {text, "PD and BIASOK"};
        endcase
        case (clock)
            0:       text = {text, ", clock running)"};
            1:       text = {text, ", clock held at its power-up level)"};
            default: text = {text, ", clock held at the other level)"};
        endcase
        return text;
    endfunction

    // ------------------------------------------------------------------------
    //  Sequencers and their inputs
    // ------------------------------------------------------------------------
    for (genvar run = 0; run < RUNS; run++) begin : runs
        localparam int   PATTERN = run % PATTERNS;
        localparam int   RESET   = (run / PATTERNS) % RESETS;
        localparam int   CLOCK   = run / (PATTERNS * RESETS);
        localparam logic CLK_UP  = PATTERN[2];

        wake_seq dut (
            .CLK     (clk[run]),
            .PD      (pd[run]),
            .BIASOK  (biasok[run]),
            .FASTCHG (fastchg[run]),
            .READY   (ready[run])
        );

        // Inputs stay unknown until the power-up pattern is driven.
        initial begin
            #(POWER_UP);
            clk[run]    = PATTERN[2];
            pd[run]     = PATTERN[1];
            biasok[run] = PATTERN[0];

            // reset applied
            #(RESET_AT - POWER_UP);
            if (RESET != 1)
                pd[run] = 1'b1;
            if (RESET != 0)
                biasok[run] = 1'b0;
            if (CLOCK == 2)
                clk[run] = ~CLK_UP;
            checking[run] = 1'b1;
            if (CLOCK == 0)
                repeat (RESET_HALVES)
                    #(HALF_PERIOD) clk[run] = ~clk[run];
            else
                #(RESET_LENGTH);

            // reset released, clock running
            pd[run]     = 1'b0;
            biasok[run] = 1'b1;
            repeat (WAKE_HALVES)
                #(HALF_PERIOD) clk[run] = ~clk[run];
        end
    end

    // ------------------------------------------------------------------------
    //  Unknown outputs
    // ------------------------------------------------------------------------
    // Sampled half a picosecond off the 1 ns grid of the input edges
    initial begin : sample
        #(RESET_AT + SETTLE);
        repeat (SAMPLES) begin
            for (int run = 0; run < RUNS; run++) begin
                if (!checking[run])
                    continue;
                if ((fastchg[run] !== 1'b0 && fastchg[run] !== 1'b1) && !fastchg_unknown[run]) begin
                    fastchg_unknown[run] = 1'b1;
                    $display("UNKNOWN %0.4f ns  %s: FASTCHG = %b", $realtime, describe(run),
                             fastchg[run]);
                end
                if ((ready[run] !== 1'b0 && ready[run] !== 1'b1) && !ready_unknown[run]) begin
                    ready_unknown[run] = 1'b1;
                    $display("UNKNOWN %0.4f ns  %s: READY = %b", $realtime, describe(run),
                             ready[run]);
                end
            end
            samples_taken++;
            #(SAMPLE);
        end

        $display("runs            = %0d", RUNS);
        $display("ready_at_end    = %0d", $countones(ready));
        $display("samples         = %0d", samples_taken);
        $display("unknown_outputs = %0d", $countones(fastchg_unknown) + $countones(ready_unknown));
        $finish;
    end

endmodule
