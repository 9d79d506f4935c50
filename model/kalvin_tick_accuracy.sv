// Accuracy of one part from the model: trim at 35 C and 1.8 V, then read 0 to 70 C at
// 1.62, 1.8 and 1.98 V as the node does.
//
// The counter counts fPTAT edges over N fREF cycles (4N in test mode). The tester trims
// at 35 C with the gain G = 4 * 308.15 K / count_tm, and the node converts a reading with
//
//     x = G * count,   T = x * (1 + C1 * (x - 308.15 K)) - 273.15
//
// whose constant C1 takes out the bow of the core's eta, the same for every part and
// corner. The untrimmed reading uses the nominal gain G0 in place of G.

`timescale 1ns / 1ps

module kalvin_tick_accuracy;

    // Conversion constants of the datasheet. C1 leaves the least bow over the three corners'
    // nominal parts (0.31 C); G0 is the trim gain of the model's nominal part at tt.
    localparam real C1_PER_K = 1.34e-4;
    localparam real G0_K = 0.0632394;

    localparam int  WINDOW = 16384;
    localparam real TRIM_C = 35.0;
    localparam real TRIM_V = 1.8;
    localparam real KELVIN = 273.15;
    localparam real STEP_C = 5.0;
    localparam int  STEPS = 15;

    real supplies [3] = '{1.62, 1.8, 1.98};
    real reported [3] = '{0.0, 35.0, 70.0};

    kalvin_tick_params blocks ();

    // whole edges counted in a window: the mean reading, with the count's own quantisation
    function automatic int count(input real temp_c, input real vdd, input int cycles);
        return $rtoi(cycles * blocks.fptat_hz(temp_c, vdd) / blocks.fref_hz);
    endfunction

    function automatic real convert(input real gain_k, input int counted);
        real x;
        x = gain_k * counted;
        return x * (1.0 + C1_PER_K * (x - (TRIM_C + KELVIN))) - KELVIN;
    endfunction

    real gain_k;
    real error_c;
    real trimmed_worst;
    real untrimmed_worst;
    real temp_c;
    real shown_v;

    initial begin
        wait (blocks.loaded);
        shown_v = TRIM_V;
        void'($value$plusargs("vdd=%f", shown_v));

        gain_k = 4.0 * (TRIM_C + KELVIN) / count(TRIM_C, TRIM_V, 4 * WINDOW);

        trimmed_worst = 0.0;
        untrimmed_worst = 0.0;
        foreach (supplies[v])
            for (int step = 0; step < STEPS; step++) begin
                temp_c = step * STEP_C;
                error_c = convert(gain_k, count(temp_c, supplies[v], WINDOW)) - temp_c;
                if ((error_c < 0 ? -error_c : error_c) > (trimmed_worst < 0 ? -trimmed_worst : trimmed_worst))
                    trimmed_worst = error_c;
                error_c = convert(G0_K, count(temp_c, supplies[v], WINDOW)) - temp_c;
                if ((error_c < 0 ? -error_c : error_c) > (untrimmed_worst < 0 ? -untrimmed_worst : untrimmed_worst))
                    untrimmed_worst = error_c;
            end

        // the rows' figures are magnitudes; the signs go beside them
        $display("trimmed_error_c = %.4f", trimmed_worst < 0 ? -trimmed_worst : trimmed_worst);
        $display("trimmed_error_signed_c = %.4f", trimmed_worst);
        $display("untrimmed_error_c = %.4f", untrimmed_worst < 0 ? -untrimmed_worst : untrimmed_worst);
        $display("untrimmed_error_signed_c = %.4f", untrimmed_worst);
        $display("trim_gain_k = %.7f", gain_k);

        // trimmed error and fPTAT in 5 C steps, at 1.8 V or +vdd
        for (int step = 0; step < STEPS; step++) begin
            temp_c = step * STEP_C;
            $display("error_%0dc_c = %.4f", $rtoi(temp_c), convert(gain_k, count(temp_c, shown_v, WINDOW)) - temp_c);
            $display("fptat_%0dc_khz = %.4f", $rtoi(temp_c), blocks.fptat_hz(temp_c, shown_v) / 1e3);
        end

        // the parts of the balance
        foreach (reported[t]) begin
            temp_c = reported[t];
            $display("dv_%0dc_mv = %.5f", $rtoi(temp_c), blocks.at(blocks.DV_MV, temp_c, shown_v));
            $display("vx_%0dc_mv = %.5f", $rtoi(temp_c), blocks.at(blocks.VX_MV, temp_c, shown_v));
            $display("iptat_copy_%0dc_pct = %.4f", $rtoi(temp_c), (4.0 * blocks.at(blocks.KP, temp_c, shown_v) - 1.0) * 100.0);
            $display("comparator_%0dc_pct = %.4f", $rtoi(temp_c), (blocks.at(blocks.RC, temp_c, shown_v) - 1.0) * 100.0);
            $display("iout_copy_%0dc_pct = %.4f", $rtoi(temp_c), (4.0 * blocks.at(blocks.KF, temp_c, shown_v) - 1.0) * 100.0);
        end
        $finish;
    end

endmodule
