`timescale 1ns / 1ps

module logic_reset;

    localparam real Period = 31.25;

    logic clk = 1'b0;
    logic rst_n;
    logic comp;
    logic [7:0] d;
    logic valid, track, az, strobe;
    logic [7:0] p_out_sel, p_seg_sel, p_dump_sel, n_out_sel, n_seg_sel, n_dump_sel;
    logic [3:0] p_fine, n_fine;
    logic p_half_on, n_half_on;
    logic select_fault;
    logic [69:0] outputs;
    real vdac, vsampled;
    int unknown_outputs = 0;
    int early_valid = 0;

    adc_logic dut (
        .clk, .rst_n, .comp, .d, .valid, .track, .az, .strobe,
        .p_out_sel, .p_seg_sel, .p_dump_sel, .p_fine, .p_half_on,
        .n_out_sel, .n_seg_sel, .n_dump_sel, .n_fine, .n_half_on
    );

    adc_analog_model analog (
        .vin(0.8), .vref(0.9), .track, .az, .strobe,
        .p_out_sel, .p_seg_sel, .p_dump_sel, .p_fine, .p_half_on,
        .n_out_sel, .n_seg_sel, .n_dump_sel, .n_fine, .n_half_on,
        .vdac, .vsampled, .dout(comp), .select_fault
    );

    assign outputs = {d, valid, track, az, strobe,
                      p_out_sel, p_seg_sel, p_dump_sel, p_fine, p_half_on,
                      n_out_sel, n_seg_sel, n_dump_sel, n_fine, n_half_on};

    always #(Period / 2) clk = ~clk;

    function automatic int count_unknown(input logic [69:0] bits);
        int count = 0;
        foreach (bits[i])
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // every register starts unknown; rst_n itself is unknown for the first cycle
    initial begin
        rst_n = 1'bx;
        @(posedge clk);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(Period / 4);
        unknown_outputs += count_unknown(outputs);
        $display("unknown output bits in reset: %0d", count_unknown(outputs));
        rst_n = 1'b1;

        // the first whole conversion and the one after it
        for (int cycle = 0; cycle < 64; cycle++) begin
            @(posedge clk);
            #(Period / 4);
            unknown_outputs += count_unknown(outputs);
            if (valid !== 1'b0 && cycle < 32)
                early_valid++;
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("early_valid = %0d", early_valid);
        $finish;
    end

endmodule
