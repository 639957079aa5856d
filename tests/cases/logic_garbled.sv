module logic_garbled;
    initial begin
        $display("failures = x");
        $display("cases = 3");
        $finish;
    end
endmodule
