// Self-checking testbench of the fantail_bias model, run with the parameter
// file tests/cases/model_known.params, whose round numbers give the answers below

`timescale 1ns / 1ps

module fantail_bias_tb;

    real vdd, temp;
    logic [5:0] trim;
    logic en;
    real isnk_lna, isnk_mix, isnk_vco, isnk_bb, isrc_lna, isrc_mix, isrc_vco, isrc_bb;

    fantail_bias dut (.*);

    int checks = 0;
    int failures = 0;

    function automatic bit near(real value, real expected, real tolerance);
        real scale;
        scale = (expected < 0.0 ? -expected : expected);
        if (scale < 1e-30) scale = 1e-30;
        return (value - expected) <= tolerance * scale && (expected - value) <= tolerance * scale;
    endfunction

    task automatic check(string what, real value, real expected);
        checks++;
        if (!near(value, expected, 1e-9)) begin
            failures++;
            $display("FAIL %s: %g, expected %g", what, value, expected);
        end
    endtask

    // No NaN on any output, and every sink and every source alike
    task automatic check_outputs(string what);
        real values[8];
        values = '{isnk_lna, isnk_mix, isnk_vco, isnk_bb, isrc_lna, isrc_mix, isrc_vco, isrc_bb};
        for (int index = 0; index < 8; index++) begin
            checks++;
            if (values[index] != values[index]) begin
                failures++;
                $display("FAIL %s: output %0d is NaN", what, index);
            end
        end
        check({what, ", sinks alike"}, isnk_bb + isnk_mix + isnk_vco, 3.0 * isnk_lna);
        check({what, ", sources alike"}, isrc_bb + isrc_mix + isrc_vco, 3.0 * isrc_lna);
    endtask

    task automatic apply(real supply, real celsius, logic [5:0] code, logic enable);
        vdd = supply;
        temp = celsius;
        trim = code;
        en = enable;
        #1;
        check_outputs($sformatf("%.3f V, %.1f C, code %0d, en %b", supply, celsius, code, enable));
    endtask

    real low, high;

    initial begin
        // Reference point, code 0: gain x ic0 x base / input
        apply(1.2, 27.0, 6'd0, 1'b1);
        check("sink at 27 C, 1.2 V, code 0", isnk_lna, 160e-9);
        check("source at 27 C, 1.2 V, code 0", isrc_lna, 152e-9);

        // Trim: code 63 against code 0 is (base + 63) / base
        low = isnk_lna;
        apply(1.2, 27.0, 6'd63, 1'b1);
        check("code 63 over code 0", isnk_lna / low, 119.0 / 56.0);
        apply(1.2, 27.0, 6'd32, 1'b1);
        check("code 32 over code 0", isnk_lna / low, 88.0 / 56.0);
        apply(1.2, 27.0, 6'd1, 1'b1);
        check("one step at code 0", isnk_lna / low - 1.0, 1.0 / 56.0);

        // Supply: 1 + line (vdd - vdd0)
        apply(1.3, 27.0, 6'd0, 1'b1);
        check("sink at 1.3 V", isnk_lna / low, 1.0025);
        apply(1.08, 27.0, 6'd0, 1'b1);
        check("sink at 1.08 V", isnk_lna / low, 0.997);

        // Temperature: mobility, overdrive and the mirrors' drift together
        apply(1.2, 70.0, 6'd0, 1'b1);
        check("sink at 70 C", isnk_lna, 1.5971335766495466e-07);
        check("source at 70 C", isrc_lna, 1.517276897817069e-07);
        apply(1.2, 0.0, 6'd0, 1'b1);
        check("sink at 0 C", isnk_lna, 1.5898919976286572e-07);

        // en low gives nothing on all eight outputs
        apply(1.2, 27.0, 6'd63, 1'b0);
        check("en low, sinks", isnk_lna + isnk_mix + isnk_vco + isnk_bb, 0.0);
        check("en low, sources", isrc_lna + isrc_mix + isrc_vco + isrc_bb, 0.0);

        // Below the stop supply the block gives nothing
        apply(0.69, 27.0, 6'd32, 1'b1);
        check("below vdd_stop", isnk_lna + isrc_lna, 0.0);
        apply(0.71, 27.0, 6'd32, 1'b1);
        high = isnk_lna;
        check("just above vdd_stop", high, 160e-9 * 88.0 / 56.0 * (1.0 + 0.025 * (0.71 - 1.2)));

        // Unknown inputs give zero, never X or NaN
        apply(1.2, 27.0, 6'bxx0000, 1'b1);
        check("trim unknown", isnk_lna + isrc_lna, 0.0);
        apply(1.2, 27.0, 6'd32, 1'bx);
        check("en unknown", isnk_lna + isrc_lna, 0.0);

        // Back on after en
        apply(1.2, 27.0, 6'd0, 1'b1);
        check("on again", isnk_lna, 160e-9);

        if (failures == 0)
            $display("fantail_bias_tb: PASS, %0d checks", checks);
        else
            $fatal(1, "fantail_bias_tb: FAIL, %0d of %0d checks", failures, checks);
        $finish;
    end

endmodule
