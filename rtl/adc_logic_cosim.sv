module adc_logic_cosim (
    input  logic [2:0]  inputs,
    output logic [11:0] status,
    output logic [28:0] select_p,
    output logic [28:0] select_n
);

    // ngspice's d_cosim shim reads outputs through a 32-bit int mask, so no port is wider than 32 bits
    adc_logic logic_core (
        .clk        (inputs[0]),
        .rst_n      (inputs[1]),
        .comp       (inputs[2]),
        .d          (status[11:4]),
        .valid      (status[3]),
        .track      (status[2]),
        .az         (status[1]),
        .strobe     (status[0]),
        .p_out_sel  (select_p[28:21]),
        .p_seg_sel  (select_p[20:13]),
        .p_dump_sel (select_p[12:5]),
        .p_fine     (select_p[4:1]),
        .p_half_on  (select_p[0]),
        .n_out_sel  (select_n[28:21]),
        .n_seg_sel  (select_n[20:13]),
        .n_dump_sel (select_n[12:5]),
        .n_fine     (select_n[4:1]),
        .n_half_on  (select_n[0])
    );

endmodule
