`timescale 1ns / 1ps

module adc_analog_model #(
    parameter        ParameterFile = "",
    parameter int    Seed          = 1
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

    localparam int  Parameters = 32;
    localparam real Unit       = 1.0e-6;
    localparam real Lsb        = 0.9 / 288.0;
    localparam int  P          = 0;
    localparam int  N          = 1;

    // each half's elements, PMOS first; ideal until a parameter file is read: 1 uA units on 3125 Ohm
    real source [2][8];
    real leg [2][4];
    real half [2];
    real transresistance [2];
    real iv_offset = 0.0;
    real comparator_offset = 0.0;
    real comparator_noise = 0.0;
    real settle_tau = 0.0;

    initial begin
        string path;
        for (int h = P; h <= N; h++) begin
            for (int i = 0; i < 8; i++)
                source[h][i] = 16.0 * Unit;
            for (int j = 0; j < 4; j++)
                leg[h][j] = $itor(1 << j);
            half[h] = 0.5 * Unit;
            transresistance[h] = Lsb / Unit;
        end
        path = ParameterFile;
        if (path == "")
            void'($value$plusargs("model_parameters=%s", path));
        if (path != "")
            read_parameters(path);
    end

    // parameter numbers: 0 to 7 PMOS sources, 8 to 15 NMOS sources, 16 to 23 legs, then the rest
    function automatic int parameter_number(input string name);
        for (int i = 0; i < 8; i++) begin
            if (name == $sformatf("p_source%0d", i)) return i;
            if (name == $sformatf("n_source%0d", i)) return 8 + i;
        end
        for (int j = 0; j < 4; j++) begin
            if (name == $sformatf("p_leg%0d", j)) return 16 + j;
            if (name == $sformatf("n_leg%0d", j)) return 20 + j;
        end
        // an if chain: Icarus 13 compares strings in a case statement wrongly
        if (name == "p_half")            return 24;
        if (name == "n_half")            return 25;
        if (name == "p_transresistance") return 26;
        if (name == "n_transresistance") return 27;
        if (name == "iv_offset")         return 28;
        if (name == "comparator_offset") return 29;
        if (name == "comparator_noise")  return 30;
        if (name == "settle_tau")        return 31;
        return -1;
    endfunction

    function automatic void set_parameter(input int number, input real value);
        if (number < 8)       source[P][number] = value;
        else if (number < 16) source[N][number - 8] = value;
        else if (number < 20) leg[P][number - 16] = value;
        else if (number < 24) leg[N][number - 20] = value;
        else case (number)
            24: half[P] = value;
            25: half[N] = value;
            26: transresistance[P] = value;
            27: transresistance[N] = value;
            28: iv_offset = value;
            29: comparator_offset = value;
            30: comparator_noise = value;
            default: settle_tau = value;
        endcase
    endfunction

    // a line is "name value", '#' starts a comment; every name must come exactly once
    task automatic read_parameters(input string path);
        int file, number, count;
        string line, name;
        real value;
        bit seen [Parameters];
        for (int i = 0; i < Parameters; i++)
            seen[i] = 1'b0;
        count = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "adc_analog_model: cannot read %s", path);
        while ($fgets(line, file) > 0) begin
            if (line.substr(0, 0) == "#" || line.substr(0, 0) == "\n")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "adc_analog_model: %s: not a name and a value: %s", path, line);
            number = parameter_number(name);
            if (number < 0)
                $fatal(1, "adc_analog_model: %s: unknown parameter %s", path, name);
            if (seen[number])
                $fatal(1, "adc_analog_model: %s: %s given twice", path, name);
            seen[number] = 1'b1;
            count++;
            set_parameter(number, value);
        end
        $fclose(file);
        if (count != Parameters)
            $fatal(1, "adc_analog_model: %s: %0d parameters, wanted %0d", path, count, Parameters);
    endtask

    // a half's current on sum: its coarse sources on the output, the share of the source on the
    // divider that its legs on sum take, and the half-unit
    function automatic real half_current(input int h, input logic [7:0] out_sel,
                                         input logic [7:0] seg_sel, input logic [3:0] fine,
                                         input logic half_on);
        real current = 0.0;
        for (int i = 0; i < 8; i++) begin
            if (out_sel[i])
                current += source[h][i];
            if (seg_sel[i])
                current += divider_share(h, fine) * source[h][i];
        end
        if (half_on)
            current += half[h];
        return current;
    endfunction

    // The divider's 16 units split the source by conductance: a leg on the dump weighs its
    // drawn units, a leg on sum its measured weight, which its other drain voltage sets apart.
    function automatic real divider_share(input int h, input logic [3:0] fine);
        real on_sum = 0.0;
        real on_dump = 16.0;
        for (int j = 0; j < 4; j++)
            if (fine[j]) begin
                on_sum  += leg[h][j];
                on_dump -= $itor(1 << j);
            end
        return on_sum / (on_sum + on_dump);
    endfunction

    // the NMOS half sinks from sum and raises the I-V output, the PMOS half lowers it
    function automatic real level();
        return vref + iv_offset
             + transresistance[N] * half_current(N, n_out_sel, n_seg_sel, n_fine, n_half_on)
             - transresistance[P] * half_current(P, p_out_sel, p_seg_sel, p_fine, p_half_on);
    endfunction

    // single-pole settling from the level at the last step toward the new DC level
    real step_start, step_time;

    function automatic real settled(input real at_time);
        if (settle_tau <= 0.0)
            return vdac;
        return vdac + (step_start - vdac) * $exp(-(at_time - step_time) * 1.0e-9 / settle_tau);
    endfunction

    always @(p_out_sel, p_seg_sel, p_fine, p_half_on, n_out_sel, n_seg_sel, n_fine, n_half_on,
             vref) begin
        step_start = settled($realtime);
        step_time  = $realtime;
        vdac       = level();
    end

    // top plate sampling: the charge is frozen when az opens, with S1 still closed
    always @(negedge az)
        if (track)
            vsampled = vin;

    // comparator noise from a seeded xorshift and Box-Muller, the same in every simulator
    int unsigned state = (Seed == 0) ? 32'd1 : Seed;

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return (real'(state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // decision on the strobe; the SR latch is cleared while az is high
    always @(posedge strobe or posedge az) begin
        if (az)
            dout <= 1'b0;
        else
            dout <= (vsampled + comparator_noise * gaussian()
                     > settled($realtime) + comparator_offset);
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
