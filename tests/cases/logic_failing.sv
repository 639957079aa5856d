module logic_failing;
    initial begin
        $display("FAIL case one: lock");
        $display("failures = 2");
        $display("cases = 3");
        $finish;
    end
endmodule
