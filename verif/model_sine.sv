`timescale 1ns / 1ps

module model_sine;

    localparam real Period = 31.25;
    localparam real Vref   = 0.9;
    localparam real Lsb    = 0.9 / 288.0;
    // the transition between codes 127 and 128 lies half an LSB below vref
    localparam real Middle = Vref - 0.5 * Lsb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [7:0] d;
    logic valid;
    real vin = Middle;

    int points = 1024;
    int cycles = 31;
    real amplitude_dbfs = -0.5;
    real phase = 0.3;
    int seed = 1;
    string codes_path;
    string parameters = "";
    int file;

    skasegadc converter (.vin, .vref(Vref), .clk, .rst_n, .d, .valid);

    always #(Period / 2) clk = ~clk;

    // the input, refreshed every nanosecond; the sampling instant keeps one phase to this grid
    real amplitude, frequency;
    always #1 vin = Middle + amplitude * $sin(6.283185307179586 * frequency * $realtime * 1.0e-9 + phase);

    initial begin
        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("amplitude_dbfs=%f", amplitude_dbfs));
        void'($value$plusargs("phase=%f", phase));
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_sine: no +codes=FILE given");
        amplitude = 128.0 * Lsb * $pow(10.0, amplitude_dbfs / 20.0);
        // one sample a microsecond
        frequency = cycles * 1.0e6 / points;
        file = $fopen(codes_path, "w");
        if (file == 0)
            $fatal(1, "model_sine: cannot write %s", codes_path);
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        // codes of the first whole conversions, one a line
        for (int n = 0; n < points; n++) begin
            @(posedge valid);
            $fdisplay(file, "%0d", d);
        end
        $fclose(file);
        $finish;
    end

endmodule
