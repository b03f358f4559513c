// Real-number model of fantail_bias for transceiver simulations. The core
// current follows the beta-multiplier's equation in temperature (mobility
// against the triode resistor's overdrive) with a linear supply term, the trim
// mirror scales it by (base + code) / input, and the tree copies it to four
// sinks and four sources. Every number comes from a parameter file written by
// the model bench at one corner, named by the PARAMS parameter or by the
// plusarg +fantail_bias_params=FILE, which wins.

`timescale 1ns / 1ps

module fantail_bias #(
    parameter string PARAMS = ""
) (
    input  real        vdd,        // V
    input  real        temp,       // C
    input  logic [5:0] trim,
    input  logic       en,
    output real        isnk_lna,   // A, into the pin
    output real        isnk_mix,
    output real        isnk_vco,
    output real        isnk_bb,
    output real        isrc_lna,   // A, out of the pin
    output real        isrc_mix,
    output real        isrc_vco,
    output real        isrc_bb
);

    localparam real KELVIN = 273.15;

    // Parameters, from the file
    real temp0;         // C, reference temperature
    real vdd0;          // V, reference supply
    real ic0;           // A, core current at temp0 and vdd0
    real m;             // mobility exponent
    real kappa;         // V/K, rise of MR's overdrive with temperature
    real vov0;          // V, MR's overdrive at temp0
    real line;          // 1/V, relative change of the core current with supply
    real base;          // trim mirror base, in input units
    real input_units;   // trim mirror input, in units
    real gain_sink;     // tree gain from the trim output to one sink
    real gain_source;   // tree gain from the trim output to one source
    real gain_tc;       // 1/K, the mirrors' own drift
    real vdd_stop;      // V, below this the block gives no current

    bit loaded = 0;

    localparam int COUNT = 13;

    function automatic string name_of(int index);
        case (index)
            0: return "temp0";
            1: return "vdd0";
            2: return "ic0";
            3: return "m";
            4: return "kappa";
            5: return "vov0";
            6: return "line";
            7: return "base";
            8: return "input";
            9: return "gain_sink";
            10: return "gain_source";
            11: return "gain_tc";
            12: return "vdd_stop";
            default: return "";
        endcase
    endfunction

    function automatic int index_of(string name);
        for (int index = 0; index < COUNT; index++)
            if (name_of(index) == name) return index;
        return -1;
    endfunction

    // Every name exactly once, each line a name and a number; '#' starts a comment line
    initial begin
        string path, text, name, rest;
        real value;
        real values[COUNT];
        bit [COUNT-1:0] seen;
        int file, fields, index;

        path = PARAMS;
        void'($value$plusargs("fantail_bias_params=%s", path));
        if (path == "")
            $fatal(1, "fantail_bias: no parameter file (PARAMS or +fantail_bias_params=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "fantail_bias: cannot open parameter file %s", path);

        seen = '0;
        while (!$feof(file)) begin
            if ($fgets(text, file) == 0) continue;
            if (text.len() > 0 && text[text.len() - 1] == "\n")
                text = text.substr(0, text.len() - 2);
            fields = $sscanf(text, "%s %f %s", name, value, rest);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (fields != 2)
                $fatal(1, "fantail_bias: %s: garbled line '%s'", path, text);
            index = index_of(name);
            if (index < 0)
                $fatal(1, "fantail_bias: %s: unknown parameter '%s'", path, name);
            if (seen[index])
                $fatal(1, "fantail_bias: %s: '%s' given twice", path, name);
            values[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(file);

        for (index = 0; index < COUNT; index++)
            if (!seen[index])
                $fatal(1, "fantail_bias: %s: no value for '%s'", path, name_of(index));

        temp0 = values[0];
        vdd0 = values[1];
        ic0 = values[2];
        m = values[3];
        kappa = values[4];
        vov0 = values[5];
        line = values[6];
        base = values[7];
        input_units = values[8];
        gain_sink = values[9];
        gain_source = values[10];
        gain_tc = values[11];
        vdd_stop = values[12];
        if (ic0 <= 0.0 || vov0 <= 0.0 || input_units <= 0.0 || base <= 0.0)
            $fatal(1, "fantail_bias: %s: ic0, vov0, base and input must be positive", path);
        loaded = 1;
    end

    // Core current: I_C = ic0 (T/T0)^-m (vov0 + kappa (T - T0)) / vov0 (1 + line (vdd - vdd0))
    function automatic real core_current(real supply, real celsius);
        real kelvin, mobility, overdrive;
        kelvin = celsius + KELVIN;
        mobility = $pow(kelvin / (temp0 + KELVIN), -m);
        overdrive = (vov0 + kappa * (celsius - temp0)) / vov0;
        if (overdrive < 0.0) overdrive = 0.0;
        return ic0 * mobility * overdrive * (1.0 + line * (supply - vdd0));
    endfunction

    real core, trimmed, drift;
    bit live;

    always @(vdd, temp, trim, en, loaded) begin
        live = loaded && en === 1'b1 && !$isunknown(trim) && vdd >= vdd_stop && temp > -KELVIN;
        if (live) begin
            core = core_current(vdd, temp);
            trimmed = core * (base + trim) / input_units;
            drift = 1.0 + gain_tc * (temp - temp0);
        end else begin
            core = 0.0;
            trimmed = 0.0;
            drift = 0.0;
        end
        isnk_lna = gain_sink * drift * trimmed;
        isnk_mix = gain_sink * drift * trimmed;
        isnk_vco = gain_sink * drift * trimmed;
        isnk_bb = gain_sink * drift * trimmed;
        isrc_lna = gain_source * drift * trimmed;
        isrc_mix = gain_source * drift * trimmed;
        isrc_vco = gain_source * drift * trimmed;
        isrc_bb = gain_source * drift * trimmed;
    end

endmodule
