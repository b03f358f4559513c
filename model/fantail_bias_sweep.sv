// Temperature sweep of the model for the model bench: one row a degree from 0 to 70 C
// at the supply and code given by +vdd=V and +code=N, written to +out=FILE

`timescale 1ns / 1ps

module fantail_bias_sweep;

    real vdd, temp;
    logic [5:0] trim;
    logic en;
    real isnk_lna, isnk_mix, isnk_vco, isnk_bb, isrc_lna, isrc_mix, isrc_vco, isrc_bb;

    fantail_bias dut (.*);

    initial begin
        string path;
        int code, file, degree;

        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("code=%d", code) ||
            !$value$plusargs("out=%s", path))
            $fatal(1, "fantail_bias_sweep: needs +vdd=V +code=N +out=FILE");
        if (code < 0 || code > 63)
            $fatal(1, "fantail_bias_sweep: code %0d outside 0 to 63", code);
        trim = code;
        en = 1'b1;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "fantail_bias_sweep: cannot write %s", path);

        $fdisplay(file, "temp isnk_lna isnk_mix isnk_vco isnk_bb isrc_lna isrc_mix isrc_vco isrc_bb");
        for (degree = 0; degree <= 70; degree++) begin
            temp = degree;
            #1;
            $fdisplay(file, "%0d %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e", degree,
                      isnk_lna, isnk_mix, isnk_vco, isnk_bb, isrc_lna, isrc_mix, isrc_vco, isrc_bb);
        end
        $fclose(file);
        $finish;
    end

endmodule
