module adc_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [7:0] d,
    output logic       valid,
    output logic       track,
    output logic       az,
    output logic       strobe,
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

    localparam logic [7:0] TrackWord = 8'd127;

    logic [4:0] cycle, cycle_next;
    logic       decide, finish;
    logic [7:0] decided_next;
    logic [7:0] word_next;
    logic [3:0] trial_next;
    logic [7:0] above;
    logic [57:0] select_next, select_track, select;

    adc_control control (
        .clk, .rst_n, .cycle, .cycle_next, .track, .az, .strobe,
        .decide, .finish, .valid
    );

    sar_register register (
        .clk, .rst_n, .cycle, .decide, .finish, .comp,
        .decided_next, .result(d)
    );

    // the DAC is driven with the trial code minus one
    assign trial_next = 4'((cycle_next - 5'd8) / 5'd3);
    assign above      = ~(8'hFF >> trial_next);

    always_comb begin
        if (cycle_next <= 5'd7)
            word_next = TrackWord;
        else
            word_next = (decided_next & above) | (8'hFF >> (trial_next + 4'd1));
    end

    switch_decoder decoder (
        .word       (word_next),
        .p_out_sel  (select_next[57:50]),
        .p_seg_sel  (select_next[49:42]),
        .p_dump_sel (select_next[41:34]),
        .p_fine     (select_next[33:30]),
        .p_half_on  (select_next[29]),
        .n_out_sel  (select_next[28:21]),
        .n_seg_sel  (select_next[20:13]),
        .n_dump_sel (select_next[12:5]),
        .n_fine     (select_next[4:1]),
        .n_half_on  (select_next[0])
    );

    // reset value of the select registers
    switch_decoder decoder_track (
        .word       (TrackWord),
        .p_out_sel  (select_track[57:50]),
        .p_seg_sel  (select_track[49:42]),
        .p_dump_sel (select_track[41:34]),
        .p_fine     (select_track[33:30]),
        .p_half_on  (select_track[29]),
        .n_out_sel  (select_track[28:21]),
        .n_seg_sel  (select_track[20:13]),
        .n_dump_sel (select_track[12:5]),
        .n_fine     (select_track[4:1]),
        .n_half_on  (select_track[0])
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            select <= select_track;
        else
            select <= select_next;
    end

    assign {p_out_sel, p_seg_sel, p_dump_sel, p_fine, p_half_on,
            n_out_sel, n_seg_sel, n_dump_sel, n_fine, n_half_on} = select;

endmodule
