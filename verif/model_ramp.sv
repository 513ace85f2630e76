`timescale 1ns / 1ps

module model_ramp;

    localparam real Period     = 31.25;
    localparam real Conversion = 32 * Period;
    localparam real Vref       = 0.9;
    localparam real Lsb        = 0.9 / 288.0;
    localparam real Bottom     = 0.5;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [7:0] d;
    logic valid;
    real vin = Bottom;

    // LSB above code 0's centre; conversion n samples start + (n + 0.5) steps
    int conversions = 8448;
    real start = -4.0;
    real stop = 259.0;
    string codes_path;
    int file;

    skasegadc converter (.vin, .vref(Vref), .clk, .rst_n, .d, .valid);

    always #(Period / 2) clk = ~clk;

    // the input, refreshed every nanosecond once the first sample is taken
    real origin, slope;
    bit running = 1'b0;
    always #1 if (running) vin = Bottom + Lsb * (start + slope * ($realtime - origin));

    // The ramp is timed from the converter's own sampling edge, az falling with track high,
    // so that it holds whatever the control schedule; vin already stands at the first sample's
    // level, since the model reads it at that same instant.
    initial begin
        @(posedge rst_n);
        @(negedge converter.az);
        origin = $realtime - 0.5 * Conversion;
        running = 1'b1;
    end

    initial begin
        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("start=%f", start));
        void'($value$plusargs("stop=%f", stop));
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_ramp: no +codes=FILE given");
        if (conversions < 1 || !(stop > start))
            $fatal(1, "model_ramp: %0d conversions from %f to %f LSB is no ramp", conversions, start, stop);
        slope = (stop - start) / (conversions * Conversion);
        file = $fopen(codes_path, "w");
        if (file == 0)
            $fatal(1, "model_ramp: cannot write %s", codes_path);
        vin = Bottom + Lsb * (start + 0.5 * slope * Conversion);
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        for (int n = 0; n < conversions; n++) begin
            @(posedge valid);
            $fdisplay(file, "%0d", d);
        end
        $fclose(file);
        $finish;
    end

endmodule
