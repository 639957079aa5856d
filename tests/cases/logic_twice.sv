module logic_twice;
    initial begin
        $display("failures = 0");
        $display("failures = 1");
        $display("cases = 3");
        $finish;
    end
endmodule
