module trim_divider (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [10:0] numerator,
    input  logic [7:0]  denominator,
    output logic        busy,
    output logic [10:0] quotient
);

    logic [3:0] steps;
    logic [8:0] remainder;
    logic [8:0] shifted;

    assign shifted = {remainder[7:0], quotient[10]};

    // restoring division, one quotient bit per cycle; the numerator is shifted through the quotient register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            steps <= '0;
            remainder <= '0;
            quotient <= '0;
        end else if (start) begin
            busy <= 1'b1;
            steps <= 4'd11;
            remainder <= '0;
            quotient <= numerator;
        end else if (busy) begin
            if (shifted >= {1'b0, denominator}) begin
                remainder <= shifted - {1'b0, denominator};
                quotient <= {quotient[9:0], 1'b1};
            end else begin
                remainder <= shifted;
                quotient <= {quotient[9:0], 1'b0};
            end
            steps <= steps - 1'b1;
            busy <= steps != 4'd1;
        end
    end

endmodule
