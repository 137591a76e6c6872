// ============================================================================
//  logic_silent_tb.sv    testbench stub that prints no count
// ============================================================================
module logic_silent_tb;
    initial
        $finish;
endmodule
