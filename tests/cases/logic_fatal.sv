module logic_fatal;
    initial begin
        $display("failures = 0");
        $display("cases = 3");
        $fatal(1, "model out of range");
    end
endmodule
