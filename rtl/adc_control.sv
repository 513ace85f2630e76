module adc_control (
    input  logic       clk,
    input  logic       rst_n,
    output logic [4:0] cycle,
    output logic [4:0] cycle_next,
    output logic       track,
    output logic       az,
    output logic       strobe,
    output logic       decide,
    output logic       finish,
    output logic       valid
);

    logic primed;

    // the reset state is the last cycle, so the first edge starts a whole conversion
    assign cycle_next = cycle + 5'd1;

    // a decision is loaded at the edge that ends cycle 10 + 3k
    assign decide = (cycle >= 5'd10) && ((cycle - 5'd10) % 5'd3 == 5'd0);
    assign finish = (cycle == 5'd31);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle  <= 5'd31;
            track  <= 1'b0;
            primed <= 1'b0;
            valid  <= 1'b0;
        end else begin
            cycle  <= cycle_next;
            track  <= (cycle_next <= 5'd7);
            valid  <= finish && primed;
            if (finish)
                primed <= 1'b1;
        end
    end

    // az and strobe change on the falling edge, half a cycle clear of the DAC step;
    // the reset state strobes nothing
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            az     <= 1'b1;
            strobe <= 1'b0;
        end else begin
            az     <= (cycle <= 5'd6);
            strobe <= decide && primed;
        end
    end

endmodule
