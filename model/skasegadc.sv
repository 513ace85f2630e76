`timescale 1ns / 1ps

module skasegadc #(
    parameter        ParameterFile = "",
    parameter int    Seed          = 1
) (
    // volts
    input  real        vin,
    input  real        vref,
    // 32 cycles a conversion
    input  logic       clk,
    input  logic       rst_n,
    output logic [7:0] d,
    output logic       valid
);

    logic comp, track, az, strobe, select_fault;
    logic [7:0] p_out_sel, p_seg_sel, p_dump_sel, n_out_sel, n_seg_sel, n_dump_sel;
    logic [3:0] p_fine, n_fine;
    logic p_half_on, n_half_on;
    real vdac, vsampled;

    adc_logic control (
        .clk, .rst_n, .comp, .d, .valid, .track, .az, .strobe,
        .p_out_sel, .p_seg_sel, .p_dump_sel, .p_fine, .p_half_on,
        .n_out_sel, .n_seg_sel, .n_dump_sel, .n_fine, .n_half_on
    );

    adc_analog_model #(.ParameterFile(ParameterFile), .Seed(Seed)) analog (
        .vin, .vref, .track, .az, .strobe,
        .p_out_sel, .p_seg_sel, .p_dump_sel, .p_fine, .p_half_on,
        .n_out_sel, .n_seg_sel, .n_dump_sel, .n_fine, .n_half_on,
        .vdac, .vsampled, .dout(comp), .select_fault
    );

endmodule
