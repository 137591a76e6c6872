// ============================================================================
//  logic_known_tb.sv    testbench stub with two listed misses
// ============================================================================
module logic_known_tb;
    initial begin
        $display("FAIL 1.0000 ns  case 1 (stub): first miss");
        $display("FAIL 2.0000 ns  case 2 (stub): second miss");
        $display("failures = 2");
        $finish;
    end
endmodule
