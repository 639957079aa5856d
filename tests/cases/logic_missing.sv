module logic_missing;
    initial begin
        $display("cases = 3");
        $finish;
    end
endmodule
