// register bus of tenvara_ctrl, driven on the falling edge of ref_clk; the including module declares
// ref_clk, addr, wdata, we and rdata

task automatic reg_write(input logic [2:0] where, input logic [7:0] value);
    @(negedge ref_clk);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
    addr = 3'd0;
endtask

task automatic reg_read(input logic [2:0] where, output logic [7:0] value);
    @(negedge ref_clk);
    addr = where;
    @(negedge ref_clk);
    value = rdata;
endtask
