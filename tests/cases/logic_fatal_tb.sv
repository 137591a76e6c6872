// ============================================================================
//  logic_fatal_tb.sv    testbench stub that stops with an error
// ============================================================================
module logic_fatal_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "stub stops here");
    end
endmodule
