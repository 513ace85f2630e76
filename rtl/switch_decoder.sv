module switch_decoder (
    input  logic [7:0] word,
    output logic [7:0] p_out_sel,
    output logic [7:0] p_seg_sel,
    output logic [7:0] p_dump_sel,
    output logic [3:0] p_fine,
    output logic       p_half_on,
    output logic [7:0] n_out_sel,
    output logic [7:0] n_seg_sel,
    output logic [7:0] n_dump_sel,
    output logic [3:0] n_fine,
    output logic       n_half_on
);

    // units beyond the half-unit in the selected half
    logic [6:0] units;
    logic [2:0] coarse;
    logic [7:0] below, at;

    assign units  = word[7] ? word[6:0] : ~word[6:0];
    assign coarse = units[6:4];

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            below[i] = (i < int'(coarse));
            at[i]    = (i == int'(coarse));
        end
    end

    // the idle half keeps source 0 on its divider so that the divider stays biased
    localparam logic [7:0] IdleSegment = 8'b0000_0001;
    localparam logic [7:0] IdleDump    = 8'b1111_1110;

    always_comb begin
        if (word[7]) begin
            n_out_sel  = below;
            n_seg_sel  = at;
            n_dump_sel = ~(below | at);
            n_fine     = units[3:0];
            n_half_on  = 1'b1;
            p_out_sel  = 8'd0;
            p_seg_sel  = IdleSegment;
            p_dump_sel = IdleDump;
            p_fine     = 4'd0;
            p_half_on  = 1'b0;
        end else begin
            p_out_sel  = below;
            p_seg_sel  = at;
            p_dump_sel = ~(below | at);
            p_fine     = units[3:0];
            p_half_on  = 1'b1;
            n_out_sel  = 8'd0;
            n_seg_sel  = IdleSegment;
            n_dump_sel = IdleDump;
            n_fine     = 4'd0;
            n_half_on  = 1'b0;
        end
    end

endmodule
