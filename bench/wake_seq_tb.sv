// ============================================================================
//  wake_seq_tb.sv    self-checking testbench of the wake-up sequencer
// ============================================================================
`timescale 1ns / 100fs

module wake_seq_tb;

    // ------------------------------------------------------------------------
    //  Expected behaviour
    // ------------------------------------------------------------------------
    localparam int N_FAST     = 8;
    localparam int N_READY    = 45;
    localparam int SYNC_EDGES = 2;
    localparam int FAST_EDGE  = SYNC_EDGES + N_FAST;     // CLK edge after the release that drops FASTCHG
    localparam int READY_EDGE = SYNC_EDGES + N_READY;    // CLK edge after the release that raises READY

    // ------------------------------------------------------------------------
    //  Bench settings
    // ------------------------------------------------------------------------
    // Every stimulus edge lies on a whole picosecond, and every check waits half
    // a picosecond after it, so that no check shares a time step with an edge.
    localparam real HALF_PERIOD      = 10.0;      // ns, 50 MHz
    localparam real SETTLE           = 0.0005;    // ns
    localparam real POLL_INTERVAL    = 7.0;       // ns
    localparam int  PERIOD_PS        = 20000;
    localparam int  SHORT_PULSE_PS   = 50;        // shortest PD or BIASOK pulse
    localparam int  RANDOM_SEEDS     = 5;
    localparam int  RANDOM_CASES     = 40;
    localparam int  RANDOM_ACTIONS   = 8;
    localparam int  MAX_HALF_PERIODS = 2_000_000;
    localparam int  MAX_POLLS        = 2_000_000;

    // release phases after a CLK rising edge (ps), and counts at which the clock stops
    localparam int PHASES = 8;
    localparam int STOPS  = 9;
    int phase_list [PHASES] = '{1, 2, 5000, 9999, 10000, 10001, 15000, 19999};
    int stop_list  [STOPS]  = '{0, 1, 2, FAST_EDGE - 1, FAST_EDGE, FAST_EDGE + 1, 25,
                                READY_EDGE - 1, READY_EDGE + 2};

    logic CLK, PD, BIASOK;
    wire  FASTCHG, READY;

    wake_seq dut (
        .CLK     (CLK),
        .PD      (PD),
        .BIASOK  (BIASOK),
        .FASTCHG (FASTCHG),
        .READY   (READY)
    );

    // ------------------------------------------------------------------------
    //  Bookkeeping
    // ------------------------------------------------------------------------
    int    checks;
    int    failures;
    int    case_number;
    string case_name = "power-up";
    bit    armed;
    int    seed;
    int    wakes_expected;
    int    ready_rises;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.4f ns  case %0d (%s): %s", $realtime, case_number, case_name, message);
    endtask

    task automatic start_case(input string name);
        case_number++;
        case_name = name;
    endtask

    function automatic int pick(input int low, input int high);
        int unsigned draw;
        draw = $random(seed);
        return low + int'(draw % (high - low + 1));
    endfunction

    // Icarus pads the arms of a ?: on strings to one width, so text is chosen here
    function automatic string choose(input bit condition, input string yes, input string no);
        if (condition)
            return yes;
        return no;
    endfunction

    task automatic pause(input int picoseconds);
        #(picoseconds / 1000.0);
    endtask

    // ------------------------------------------------------------------------
    //  Clock
    // ------------------------------------------------------------------------
    // A stop request takes effect once CLK reaches the requested level, so the
    // clock never makes a runt half period.
    bit   clock_on = 1'b1;
    logic clock_stop_level;
    bit   clock_halted;

    initial begin : clock_generator
        wait (armed);
        repeat (MAX_HALF_PERIODS) begin
            if (clock_on || CLK !== clock_stop_level) begin
                clock_halted = 1'b0;
                #(HALF_PERIOD) CLK = ~CLK;
            end else begin
                clock_halted = 1'b1;
                @(clock_on);
            end
        end
        fail("clock generator ran out of half periods");
    end

    task automatic stop_clock(input logic level);
        clock_stop_level = level;
        clock_on = 1'b0;
        wait (clock_halted);
        #(SETTLE);
    endtask

    task automatic start_clock();
        clock_on = 1'b1;
        wait (!clock_halted);
    endtask

    // ------------------------------------------------------------------------
    //  Reference model
    // ------------------------------------------------------------------------
    // The model counts CLK rising edges after the release of the reset. An edge
    // in the same time step as the release may or may not be taken by the
    // synchroniser, so it leaves the count one edge uncertain.
    bit  model_reset = 1'b1;
    int  model_edges;
    bit  model_uncertain;
    real release_time   = -1.0;
    real last_rise_time = -1.0;

    always @(PD or BIASOK) begin
        if (PD !== 1'b0 || BIASOK !== 1'b1) begin
            model_reset     = 1'b1;
            model_edges     = 0;
            model_uncertain = 1'b0;
        end else if (model_reset) begin
            model_reset     = 1'b0;
            model_edges     = 0;
            release_time    = $realtime;
            model_uncertain = (last_rise_time == $realtime);
        end
    end

    always @(posedge CLK) begin
        last_rise_time = $realtime;
        if (!model_reset) begin
            if ($realtime == release_time)
                model_uncertain = 1'b1;
            else
                model_edges++;
        end
    end

    // ------------------------------------------------------------------------
    //  Checks
    // ------------------------------------------------------------------------
    task automatic check_output(input string name, input logic value, input int switch_edge,
                                input logic idle_level);
        logic expected;
        if (model_edges >= switch_edge)
            expected = ~idle_level;
        else if (model_edges + model_uncertain < switch_edge)
            expected = idle_level;
        else
            expected = 1'bx;

        if (value !== 1'b0 && value !== 1'b1)
            fail($sformatf("%s = %b, %0d edges after the release", name, value, model_edges));
        else if (expected !== 1'bx && value !== expected)
            fail($sformatf("%s = %b, expected %b at %0d edges after the release",
                           name, value, expected, model_edges));
    endtask

    task automatic compare();
        if (!armed)
            return;
        checks++;

        // READY with the sequencer held off
        if (READY !== 1'b0 && (PD !== 1'b0 || BIASOK !== 1'b1))
            fail($sformatf("READY = %b while PD = %b and BIASOK = %b", READY, PD, BIASOK));

        if (model_reset) begin
            if (FASTCHG !== 1'b1)
                fail($sformatf("FASTCHG = %b in reset, expected 1", FASTCHG));
            if (READY !== 1'b0)
                fail($sformatf("READY = %b in reset, expected 0", READY));
        end else begin
            check_output("FASTCHG", FASTCHG, FAST_EDGE, 1'b1);
            check_output("READY", READY, READY_EDGE, 1'b0);
        end
    endtask

    // after every edge on an input or an output
    always @(CLK or PD or BIASOK or FASTCHG or READY) begin
        #(SETTLE);
        compare();
    end

    // between edges, and while the clock is stopped
    initial begin : poll
        #(SETTLE);
        repeat (MAX_POLLS) begin
            #(POLL_INTERVAL);
            compare();
        end
    end

    always @(posedge READY)
        if (armed)
            ready_rises++;

    // ------------------------------------------------------------------------
    //  Stimulus helpers
    // ------------------------------------------------------------------------
    task automatic enter_reset();
        PD     = 1'b1;
        BIASOK = 1'b0;
    endtask

    // Release at phase picoseconds after a CLK rising edge, by PD or by BIASOK
    task automatic release_after_edge(input int phase, input bit by_bias);
        if (by_bias) begin
            pause(pick(1, 5 * PERIOD_PS));
            PD = 1'b0;
        end else begin
            pause(pick(1, 5 * PERIOD_PS));
            BIASOK = 1'b1;
        end
        @(posedge CLK);
        pause(phase);
        if (by_bias)
            BIASOK = 1'b1;
        else
            PD = 1'b0;
    endtask

    task automatic pulse(input bit on_bias, input int width);
        if (on_bias)
            BIASOK = 1'b0;
        else
            PD = 1'b1;
        pause(width);
        if (on_bias)
            BIASOK = 1'b1;
        else
            PD = 1'b0;
    endtask

    task automatic finish_wake();
        repeat (READY_EDGE + 3)
            @(posedge CLK);
        pause(pick(1, PERIOD_PS - 1));
        checks++;
        if (READY !== 1'b1)
            fail($sformatf("READY = %b after a whole wake-up", READY));
        wakes_expected++;
    endtask

    function automatic int pulse_width(input bit short_pulse);
        return short_pulse ? pick(SHORT_PULSE_PS, PERIOD_PS - 1) : pick(PERIOD_PS, 20 * PERIOD_PS);
    endfunction

    // ------------------------------------------------------------------------
    //  Cases
    // ------------------------------------------------------------------------
    // FASTCHG and READY edges counted directly from the release
    task automatic wake_and_count(input int phase, input bit by_bias);
        int edges, fast_edge, ready_edge;
        start_case($sformatf("wake released by %s %0d ps after an edge",
                             choose(by_bias, "BIASOK", "PD"), phase));
        enter_reset();
        pause(pick(PERIOD_PS, 10 * PERIOD_PS));
        release_after_edge(phase, by_bias);

        edges = 0;
        fast_edge = 0;
        ready_edge = 0;
        repeat (READY_EDGE + 5) begin
            @(posedge CLK);
            edges++;
            #(SETTLE);
            if (fast_edge == 0 && FASTCHG === 1'b0)
                fast_edge = edges;
            if (ready_edge == 0 && READY === 1'b1)
                ready_edge = edges;
        end
        checks += 2;
        if (fast_edge != FAST_EDGE)
            fail($sformatf("FASTCHG fell at edge %0d, expected %0d", fast_edge, FAST_EDGE));
        if (ready_edge != READY_EDGE)
            fail($sformatf("READY rose at edge %0d, expected %0d", ready_edge, READY_EDGE));
        wakes_expected++;
    endtask

    // Release in the time step of a CLK rising edge, which the synchroniser may
    // or may not take
    task automatic release_on_edge(input bit by_bias);
        start_case($sformatf("wake released by %s on an edge", choose(by_bias, "BIASOK", "PD")));
        enter_reset();
        pause(pick(PERIOD_PS, 5 * PERIOD_PS));
        if (by_bias)
            PD = 1'b0;
        else
            BIASOK = 1'b1;
        @(posedge CLK);
        if (by_bias)
            BIASOK = 1'b1;
        else
            PD = 1'b0;
        #(SETTLE);
        checks++;
        if (!model_uncertain)
            fail("release on an edge not seen by the reference model");
        finish_wake();
    endtask

    // PD or BIASOK pulse between the edges count and count + 1 after the release
    task automatic interrupt_at(input int count, input bit on_bias, input bit short_pulse);
        int phase;
        start_case($sformatf("%s %s pulse after %0d edges", choose(short_pulse, "short", "long"),
                             choose(on_bias, "BIASOK", "PD"), count));
        enter_reset();
        pause(pick(PERIOD_PS, 5 * PERIOD_PS));
        phase = pick(1, PERIOD_PS - 2);
        release_after_edge(phase, pick(0, 1));
        if (count == 0)
            pause(pick(1, PERIOD_PS - phase - 1));
        else begin
            repeat (count)
                @(posedge CLK);
            pause(pick(1, PERIOD_PS - 1));
        end

        checks++;
        if (model_edges != count || model_uncertain)
            fail($sformatf("bench reached edge %0d, not %0d", model_edges, count));
        pulse(on_bias, pulse_width(short_pulse));
        finish_wake();
    endtask

    // Clock held at level while the reset is applied and released
    task automatic stop_in_reset(input logic level, input bit extra_pulse);
        start_case($sformatf("clock stopped %s in reset%s", choose(level, "high", "low"),
                             choose(extra_pulse, ", PD pulse", "")));
        enter_reset();
        pause(pick(PERIOD_PS, 5 * PERIOD_PS));
        stop_clock(level);
        pause(pick(1, 10 * PERIOD_PS));
        BIASOK = 1'b1;
        pause(pick(1, 10 * PERIOD_PS));
        PD = 1'b0;
        pause(pick(10 * PERIOD_PS, 50 * PERIOD_PS));
        if (extra_pulse) begin
            pulse(1'b0, pick(SHORT_PULSE_PS, PERIOD_PS - 1));
            pause(pick(1, 10 * PERIOD_PS));
        end
        checks++;
        if (FASTCHG !== 1'b1 || READY !== 1'b0)
            fail($sformatf("FASTCHG = %b and READY = %b with no clock since the release",
                           FASTCHG, READY));
        start_clock();
        finish_wake();
    endtask

    // Clock held at level after count edges, with or without a PD pulse meanwhile
    task automatic stop_while_counting(input int count, input logic level, input bit extra_pulse);
        logic fast_before, ready_before;
        start_case($sformatf("clock stopped %s after %0d edges%s", choose(level, "high", "low"), count,
                             choose(extra_pulse, ", PD pulse", "")));
        enter_reset();
        pause(pick(PERIOD_PS, 5 * PERIOD_PS));
        release_after_edge(pick(1, PERIOD_PS - 1), pick(0, 1));
        repeat (count)
            @(posedge CLK);
        pause(pick(1, PERIOD_PS - 1));
        stop_clock(level);

        fast_before  = FASTCHG;
        ready_before = READY;
        pause(pick(5 * PERIOD_PS, 100 * PERIOD_PS));
        if (extra_pulse) begin
            pulse(1'b0, pulse_width(pick(0, 1)));
            pause(pick(5 * PERIOD_PS, 50 * PERIOD_PS));
        end else begin
            checks++;
            if (FASTCHG !== fast_before || READY !== ready_before)
                fail("outputs moved while the clock was stopped");
        end
        start_clock();
        finish_wake();
    endtask

    // One random action on the inputs
    task automatic random_action();
        case (pick(0, 6))
            0: begin
                if (!clock_on)
                    start_clock();
                repeat (pick(0, READY_EDGE + 5))
                    @(posedge CLK);
            end
            1: pause(pick(1, 5 * PERIOD_PS));
            2: pulse(1'b0, pulse_width(pick(0, 1)));
            3: pulse(1'b1, pulse_width(pick(0, 1)));
            4: begin
                PD = 1'b1;
                pause(pick(1, 2 * PERIOD_PS));
                BIASOK = 1'b0;
                pause(pick(1, 2 * PERIOD_PS));
                if (pick(0, 1)) begin
                    PD = 1'b0;
                    pause(pick(1, 2 * PERIOD_PS));
                    BIASOK = 1'b1;
                end else begin
                    BIASOK = 1'b1;
                    pause(pick(1, 2 * PERIOD_PS));
                    PD = 1'b0;
                end
            end
            5: begin
                stop_clock(pick(0, 1));
                pause(pick(1, 50 * PERIOD_PS));
                if (pick(0, 1)) begin
                    pulse(pick(0, 1), pulse_width(pick(0, 1)));
                    pause(pick(1, 10 * PERIOD_PS));
                end
                start_clock();
            end
            default: begin
                if (!clock_on)
                    start_clock();
                repeat (READY_EDGE + 3)
                    @(posedge CLK);
                pause(pick(1, PERIOD_PS - 1));
            end
        endcase
    endtask

    function automatic int random_seed(input int index);
        case (index)
            0:       return 11;
            1:       return 23;
            2:       return 37;
            3:       return 41;
            default: return 59;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    //  Sequence
    // ------------------------------------------------------------------------
    initial begin : main
        seed = 1;

        // inputs unknown at time 0, then held in reset as at power-up
        #1;
        CLK = 1'b0;
        enter_reset();
        #(SETTLE);
        armed = 1'b1;
        compare();
        pause(PERIOD_PS);

        // counts from the release
        for (int index = 0; index < PHASES; index++)
            for (int by_bias = 0; by_bias < 2; by_bias++)
                wake_and_count(phase_list[index], by_bias);
        release_on_edge(1'b0);
        release_on_edge(1'b1);

        // PD and BIASOK pulses at every count up to after READY
        for (int count = 0; count <= READY_EDGE + 2; count++)
            for (int short_pulse = 0; short_pulse < 2; short_pulse++)
                interrupt_at(count, 1'b0, short_pulse);
        for (int count = 0; count <= READY_EDGE + 2; count++)
            interrupt_at(count, 1'b1, count % 2);

        // clock stopped in reset, while counting and after READY
        for (int level = 0; level < 2; level++) begin
            stop_in_reset(level, 1'b0);
            stop_in_reset(level, 1'b1);
            for (int index = 0; index < STOPS; index++) begin
                stop_while_counting(stop_list[index], level, 1'b0);
                stop_while_counting(stop_list[index], level, 1'b1);
            end
        end

        // random cases
        for (int index = 0; index < RANDOM_SEEDS; index++) begin
            seed = random_seed(index);
            for (int number = 0; number < RANDOM_CASES; number++) begin
                start_case($sformatf("random, seed %0d, case %0d", random_seed(index), number));
                repeat (RANDOM_ACTIONS)
                    random_action();
            end
        end

        // every wake-up that had to finish did so
        start_case("summary");
        if (!clock_on)
            start_clock();
        pause(PERIOD_PS);
        checks++;
        if (ready_rises < wakes_expected)
            fail($sformatf("READY rose %0d times for %0d completed wake-ups",
                           ready_rises, wakes_expected));

        $display("cases    = %0d", case_number);
        $display("checks   = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
