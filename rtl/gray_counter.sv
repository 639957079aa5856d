module gray_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic             rst_local_n;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    reset_sync local_reset (.clk(clk), .rst_n(rst_n), .rst_sync_n(rst_local_n));

    assign binary_next = binary + 1'b1;

    // gray is a register of its own, so exactly one bit moves per edge
    always_ff @(posedge clk or negedge rst_local_n) begin
        if (!rst_local_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary_next;
            gray <= binary_next ^ (binary_next >> 1);
        end
    end

endmodule
