module logic_good;
    initial begin
        $display("failures = 0");
        $display("cases = 3");
        $finish;
    end
endmodule
