`timescale 1ns / 1ps

module logic_check;

    localparam real Period = 31.25;
    localparam real Lsb    = 3.125e-3;
    localparam real Vref   = 0.9;
    localparam int  Inputs = 258;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic comp;
    logic [7:0] d;
    logic valid, track, az, strobe;
    logic [7:0] p_out_sel, p_seg_sel, p_dump_sel, n_out_sel, n_seg_sel, n_dump_sel;
    logic [3:0] p_fine, n_fine;
    logic p_half_on, n_half_on;
    logic select_fault;
    real vin = 0.0;
    real vdac, vsampled;

    real inputs [Inputs];
    int  expected [Inputs];
    int  checks = 0;
    int  failures = 0;
    int  conversion = 0;
    int  cycle = 0;

    adc_logic dut (
        .clk, .rst_n, .comp, .d, .valid, .track, .az, .strobe,
        .p_out_sel, .p_seg_sel, .p_dump_sel, .p_fine, .p_half_on,
        .n_out_sel, .n_seg_sel, .n_dump_sel, .n_fine, .n_half_on
    );

    adc_analog_model analog (
        .vin, .vref(Vref), .track, .az, .strobe,
        .p_out_sel, .p_seg_sel, .p_dump_sel, .p_fine, .p_half_on,
        .n_out_sel, .n_seg_sel, .n_dump_sel, .n_fine, .n_half_on,
        .vdac, .vsampled, .dout(comp), .select_fault
    );

    always #(Period / 2) clk = ~clk;

    // the transfer, written apart from the model
    function automatic int ideal_code(input real volts);
        int n = $rtoi($floor((volts - 0.5) / Lsb + 0.5));
        if (n < 0) n = 0;
        if (n > 255) n = 255;
        return n;
    endfunction

    // the word that the DAC must show in a cycle, for a known result
    function automatic int ideal_word(input int cycle_in_conversion, input int code);
        int k, word;
        if (cycle_in_conversion <= 7)
            return 127;
        k = (cycle_in_conversion - 8) / 3;
        word = (code >> (8 - k)) << (8 - k);
        word = word | ((1 << (7 - k)) - 1);
        return word;
    endfunction

    // the word that the select lines apply, read back through the levels
    function automatic int applied_word();
        real units = (vdac - Vref) / Lsb;
        return $rtoi($floor(units + 127.5 + 0.5));
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20)
                $display("FAIL conversion %0d cycle %0d: %s", conversion, cycle, what);
        end
    endtask

    initial begin
        for (int n = 0; n < 256; n++)
            inputs[n] = 0.5 + n * Lsb;
        inputs[256] = 0.45;
        inputs[257] = 1.35;
        foreach (inputs[i])
            expected[i] = ideal_code(inputs[i]);

        // reset
        repeat (3) @(posedge clk);
        #(Period / 4);
        check(valid === 1'b0 && track === 1'b0 && az === 1'b1 && strobe === 1'b0,
              "outputs during reset");
        rst_n = 1'b1;

        // conversion j samples inputs[j]; its result comes with the valid at the end of it
        for (conversion = 0; conversion <= Inputs; conversion++) begin
            for (cycle = 0; cycle < 32; cycle++) begin
                @(posedge clk);
                if (cycle == 0 && conversion < Inputs)
                    vin = inputs[conversion];
                #(Period / 4);
                check(track === (cycle <= 7), $sformatf("track %b", track));
                if (conversion > 0 || cycle > 0)
                    check(az === (cycle >= 1 && cycle <= 7), $sformatf("az %b", az));
                check(strobe === ((cycle >= 11 && (cycle - 11) % 3 == 0)
                                  || (cycle == 0 && conversion > 0)), $sformatf("strobe %b", strobe));
                check(!select_fault, "select lines not one-hot");
                if (conversion < Inputs)
                    check(applied_word() == ideal_word(cycle, expected[conversion]),
                          $sformatf("DAC word %0d, wanted %0d", applied_word(),
                                    ideal_word(cycle, expected[conversion])));
                check(valid === (cycle == 0 && conversion > 0), $sformatf("valid %b", valid));
                if (cycle == 0 && conversion > 0)
                    check(d == 8'(expected[conversion - 1]),
                          $sformatf("vin %0.4f V gave code %0d, wanted %0d", inputs[conversion - 1],
                                    d, expected[conversion - 1]));
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
