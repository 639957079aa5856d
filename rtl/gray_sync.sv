module gray_sync #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] binary
);

    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] second;

    // both stages on the falling edge, which lies half a reference period from every fdiv edge in lock
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= '0;
            second <= '0;
        end else begin
            first <= gray;
            second <= first;
        end
    end

    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : convert
        assign binary[bit_index] = ^second[WIDTH-1:bit_index];
    end

endmodule
