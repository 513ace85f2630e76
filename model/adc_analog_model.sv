module adc_analog_model #(
    parameter real Lsb       = 3.125e-3,
    parameter real UnitGain  = 1.0,
    parameter real Offset    = 0.0
) (
    input  real        vin,
    input  real        vref,
    input  logic       track,
    input  logic       az,
    input  logic       strobe,
    input  logic [7:0] p_out_sel,
    input  logic [7:0] p_seg_sel,
    input  logic [7:0] p_dump_sel,
    input  logic [3:0] p_fine,
    input  logic       p_half_on,
    input  logic [7:0] n_out_sel,
    input  logic [7:0] n_seg_sel,
    input  logic [7:0] n_dump_sel,
    input  logic [3:0] n_fine,
    input  logic       n_half_on,
    output real        vdac,
    output real        vsampled,
    output logic       dout,
    output logic       select_fault
);

    // units on the summing node: 16 per coarse source, the divider's binary legs, the half-unit
    function automatic real half_units(input logic [7:0] out_sel, input logic [3:0] fine,
                                       input logic half_on);
        real units = 0.0;
        for (int i = 0; i < 8; i++)
            if (out_sel[i]) units += 16.0;
        for (int j = 0; j < 4; j++)
            if (fine[j]) units += real'(1 << j);
        if (half_on) units += 0.5;
        return units;
    endfunction

    // the NMOS half sinks from sum and raises the I-V output, the PMOS half lowers it
    always_comb
        vdac = vref + UnitGain * Lsb * (half_units(n_out_sel, n_fine, n_half_on)
                                       - half_units(p_out_sel, p_fine, p_half_on));

    // top plate sampling: the charge is frozen when az opens, with S1 still closed
    always @(negedge az)
        if (track)
            vsampled = vin;

    // decision on the strobe; the SR latch is cleared while az is high
    always @(posedge strobe or posedge az) begin
        if (az)
            dout <= 1'b0;
        else
            dout <= (vsampled > vdac + Offset);
    end

    // every source has exactly one path, and one half at most has its half-unit on
    always_comb begin
        select_fault = p_half_on && n_half_on;
        for (int i = 0; i < 8; i++) begin
            if (int'(p_out_sel[i]) + int'(p_seg_sel[i]) + int'(p_dump_sel[i]) != 1)
                select_fault = 1'b1;
            if (int'(n_out_sel[i]) + int'(n_seg_sel[i]) + int'(n_dump_sel[i]) != 1)
                select_fault = 1'b1;
        end
    end

endmodule
