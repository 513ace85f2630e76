`timescale 1ns / 1ps

module model_levels;

    logic [7:0] word;
    logic [7:0] p_out_sel, p_seg_sel, p_dump_sel, n_out_sel, n_seg_sel, n_dump_sel;
    logic [3:0] p_fine, n_fine;
    logic p_half_on, n_half_on, dout, select_fault;
    real vdac, vsampled;
    string levels_path;
    int file;

    switch_decoder decoder (
        .word, .p_out_sel, .p_seg_sel, .p_dump_sel, .p_fine, .p_half_on,
        .n_out_sel, .n_seg_sel, .n_dump_sel, .n_fine, .n_half_on
    );

    adc_analog_model analog (
        .vin(0.9), .vref(0.9), .track(1'b0), .az(1'b1), .strobe(1'b0),
        .p_out_sel, .p_seg_sel, .p_dump_sel, .p_fine, .p_half_on,
        .n_out_sel, .n_seg_sel, .n_dump_sel, .n_fine, .n_half_on,
        .vdac, .vsampled, .dout, .select_fault
    );

    initial begin
        if (!$value$plusargs("levels=%s", levels_path))
            $fatal(1, "model_levels: no +levels=FILE given");
        file = $fopen(levels_path, "w");
        if (file == 0)
            $fatal(1, "model_levels: cannot write %s", levels_path);
        #1;
        for (int w = 0; w < 256; w++) begin
            word = 8'(w);
            #10;
            if (select_fault)
                $fatal(1, "model_levels: word %0d sets the select lines wrong", w);
            $fdisplay(file, "%.9e", vdac);
        end
        $fclose(file);
        $finish;
    end

endmodule
