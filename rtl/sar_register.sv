module sar_register (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] cycle,
    input  logic       decide,
    input  logic       finish,
    input  logic       comp,
    output logic [7:0] decided_next,
    output logic [7:0] result
);

    logic [7:0] decided;
    logic [2:0] bit_index;

    // cycle 10 + 3k decides bit 7 - k
    assign bit_index = 3'd7 - 3'((cycle - 5'd10) / 5'd3);

    always_comb begin
        decided_next = decided;
        if (finish)
            decided_next = 8'd0;
        else if (decide)
            decided_next[bit_index] = comp;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decided <= 8'd0;
            result  <= 8'd0;
        end else begin
            decided <= decided_next;
            if (finish)
                result <= {decided[7:1], comp};
        end
    end

endmodule
