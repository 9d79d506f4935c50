// kalvin-tick behavioural model: fPTAT from the blocks' parameters, the counter's reading
// and the node's conversion to temperature.
//
// The loop settles where the comparator's two currents are equal:
//
//     rc * kp * IPTAT = kf * IOUT,   IPTAT = fREF * CS1 * dV,   IOUT = fPTAT * CS2 * VX
//
// so that
//
//     fPTAT = fREF * (CS1/CS2) * (dV/VX) * kp * rc / kf
//
// with dV the core's voltage across M2's source (eta * UT * ln 8), VX the voltage that the
// OTA holds on node X (VREF and its offset), kp the IPTAT/4 copy of ptat_gen over IPTAT, rc
// the comparator's output over its input, and kf the IOUT/4 copy of ftoi over IOUT, each the
// mean over its rotation states. The parameter file gives each
// quantity at 0, 35 and 70 C and at 1.62, 1.8 and 1.98 V (scripts/model_blocks.py); the
// model passes a quadratic in temperature through the three temperatures at each supply,
// and a quadratic in supply through the three supplies.

`timescale 1ns / 1ps

module kalvin_tick_params #(
    parameter PARAMS = "tests/cases/model_typical.params"
);

    localparam int POINTS = 3;

    real fref_hz;
    real cs_ratio;
    real temps_c [POINTS];
    real supplies_v [POINTS];
    // quantities at each temperature and supply
    localparam int DV_MV = 0, VX_MV = 1, KP = 2, RC = 3, KF = 4, QUANTITIES = 5;
    real grid [QUANTITIES][POINTS][POINTS];
    bit  loaded = 1'b0;
    string path;

    // parameter file
    initial begin : read
        int    file;
        int    fields;
        int    seen;
        int    row;
        string line;
        string key;
        real   temp;
        real   vdd;
        real   values [5];
        int    constants;

        // a +params=FILE on the command line takes the place of the parameter
        path = PARAMS;
        void'($value$plusargs("params=%s", path));
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "kalvin_tick_params: cannot open %s", path);
        seen = 0;
        constants = 0;
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            fields = $sscanf(line, "%s", key);
            if (fields != 1) $fatal(1, "kalvin_tick_params: unreadable line in %s: %s", path, line);
            if (key == "point") begin
                fields = $sscanf(line, "point %f %f %f %f %f %f %f", temp, vdd,
                                 values[0], values[1], values[2], values[3], values[4]);
                if (fields != 7) $fatal(1, "kalvin_tick_params: unreadable point in %s: %s", path, line);
                row = seen;
                if (row >= POINTS * POINTS) $fatal(1, "kalvin_tick_params: more than nine points in %s", path);
                temps_c[row / POINTS] = temp;
                supplies_v[row % POINTS] = vdd;
                grid[DV_MV][row / POINTS][row % POINTS] = values[0];
                grid[VX_MV][row / POINTS][row % POINTS] = values[1];
                grid[KP][row / POINTS][row % POINTS] = values[2];
                grid[RC][row / POINTS][row % POINTS] = values[3];
                grid[KF][row / POINTS][row % POINTS] = values[4];
                seen++;
            end else begin
                fields = $sscanf(line, "%s %f", key, values[0]);
                if (fields != 2) $fatal(1, "kalvin_tick_params: unreadable line in %s: %s", path, line);
                if (key == "fref_hz") fref_hz = values[0];
                else if (key == "cs_ratio") cs_ratio = values[0];
                else $fatal(1, "kalvin_tick_params: unknown parameter %s in %s", key, path);
                constants++;
            end
        end
        $fclose(file);
        if (seen != POINTS * POINTS || constants != 2)
            $fatal(1, "kalvin_tick_params: %s holds %0d of 9 points and %0d of 2 constants",
                   path, seen, constants);
        check_grid();
        loaded = 1'b1;
    end

    // the points must run over three temperatures, each at the same three supplies
    task automatic check_grid;
        for (int t = 0; t < POINTS; t++)
            for (int v = 0; v < POINTS; v++) begin
                if (t > 0 && !(temps_c[t] > temps_c[t - 1]))
                    $fatal(1, "kalvin_tick_params: temperatures out of order in %s", path);
                if (v > 0 && !(supplies_v[v] > supplies_v[v - 1]))
                    $fatal(1, "kalvin_tick_params: supplies out of order in %s", path);
                for (int q = 0; q < QUANTITIES; q++)
                    if (!(grid[q][t][v] > 0.0))
                        $fatal(1, "kalvin_tick_params: a quantity is not positive in %s", path);
            end
        if (!(fref_hz > 0.0 && cs_ratio > 0.0))
            $fatal(1, "kalvin_tick_params: a constant is not positive in %s", path);
    endtask

    // quadratic through three points
    function automatic real through(real x, real x0, real x1, real x2, real y0, real y1, real y2);
        return y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
             + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
             + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
    endfunction

    function automatic real at(input int quantity, input real temp_c, input real vdd);
        real by_supply [POINTS];
        for (int v = 0; v < POINTS; v++)
            by_supply[v] = through(temp_c, temps_c[0], temps_c[1], temps_c[2], grid[quantity][0][v],
                                   grid[quantity][1][v], grid[quantity][2][v]);
        return through(vdd, supplies_v[0], supplies_v[1], supplies_v[2],
                       by_supply[0], by_supply[1], by_supply[2]);
    endfunction

    // the loop balance
    function automatic real fptat_hz(input real temp_c, input real vdd);
        if (!loaded) $fatal(1, "kalvin_tick_params: fPTAT asked for before %s was read", path);
        return fref_hz * cs_ratio * (at(DV_MV, temp_c, vdd) / at(VX_MV, temp_c, vdd))
             * at(KP, temp_c, vdd) * at(RC, temp_c, vdd) / at(KF, temp_c, vdd);
    endfunction

endmodule


// fPTAT as a clock, following temp_c and vdd at every half period
module kalvin_tick_fptat #(
    parameter PARAMS = "tests/cases/model_typical.params"
) (
    input  real  temp_c,
    input  real  vdd,
    output logic fptat
);

    kalvin_tick_params #(.PARAMS(PARAMS)) blocks ();

    initial begin
        fptat = 1'b0;
        wait (blocks.loaded);
        forever begin
            #(0.5e9 / blocks.fptat_hz(temp_c, vdd));
            fptat = ~fptat;
        end
    end

endmodule
