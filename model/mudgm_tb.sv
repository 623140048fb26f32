// ---------------------------------------------------------------------------
//  mudgm_tb.sv    model currents at points read from a file
// ---------------------------------------------------------------------------
// Plusargs: +fit=FILE (vnom, then i8 a b s of the sinks and of the sources),
// +points=FILE (code, temperature and vdd per line), +out=FILE (each point with
// its six currents at pd low). Each point is also taken into power-down and
// back, and every output must read exactly 0.0 and then its value again.

module mudgm_tb;

    real        vdd;
    real        temp_c;
    logic [3:0] trim;
    logic       pd;
    real        vnom;
    real        i8_sink,   a_sink,   b_sink,   s_sink;
    real        i8_source, a_source, b_source, s_source;
    real        isnk0, isnk1, isnk2, isnk3, isrc0, isrc1;

    mudgm dut (
        .vdd       (vdd),
        .temp_c    (temp_c),
        .trim      (trim),
        .pd        (pd),
        .vnom      (vnom),
        .i8_sink   (i8_sink),
        .a_sink    (a_sink),
        .b_sink    (b_sink),
        .s_sink    (s_sink),
        .i8_source (i8_source),
        .a_source  (a_source),
        .b_source  (b_source),
        .s_source  (s_source),
        .isnk0     (isnk0),
        .isnk1     (isnk1),
        .isnk2     (isnk2),
        .isnk3     (isnk3),
        .isrc0     (isrc0),
        .isrc1     (isrc1)
    );

    string  fit_path, points_path, out_path;
    integer fit_file, points_file, out_file;
    integer code, count, lines, pd_checks;
    real    awake[6];
    real    reading[6];

    task automatic stop(input string message);
        $display("mudgm_tb: %s", message);
        $fatal(1);
    endtask

    task automatic sample;
        reading[0] = isnk0;
        reading[1] = isnk1;
        reading[2] = isnk2;
        reading[3] = isnk3;
        reading[4] = isrc0;
        reading[5] = isrc1;
    endtask

    initial begin
        if (!$value$plusargs("fit=%s", fit_path)
                || !$value$plusargs("points=%s", points_path)
                || !$value$plusargs("out=%s", out_path))
            stop("+fit, +points and +out are required");

        // Fitted figures
        fit_file = $fopen(fit_path, "r");
        if (fit_file == 0)
            stop({"cannot read ", fit_path});
        count = $fscanf(fit_file, "%f %f %f %f %f %f %f %f %f", vnom,
                        i8_sink, a_sink, b_sink, s_sink,
                        i8_source, a_source, b_source, s_source);
        if (count != 9)
            stop({fit_path, " does not hold nine numbers"});
        $fclose(fit_file);

        // Points
        points_file = $fopen(points_path, "r");
        if (points_file == 0)
            stop({"cannot read ", points_path});
        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            stop({"cannot write ", out_path});
        pd = 1'b0;
        lines = 0;
        pd_checks = 0;
        while (!$feof(points_file)) begin
            count = $fscanf(points_file, "%d %f %f\n", code, temp_c, vdd);
            if (count == 3) begin
                if (code < 0 || code > 15)
                    stop($sformatf("code %0d is outside 0 to 15", code));
                trim = code[3:0];
                #1;
                sample;
                foreach (reading[index])
                    awake[index] = reading[index];
                $fdisplay(out_file, "%0d %.3f %.4f %.9e %.9e %.9e %.9e %.9e %.9e",
                          code, temp_c, vdd, awake[0], awake[1], awake[2],
                          awake[3], awake[4], awake[5]);
                lines = lines + 1;

                // Power-down and back
                pd = 1'b1;
                #1;
                sample;
                foreach (reading[index])
                    if (reading[index] != 0.0)
                        stop($sformatf("point %0d: output %0d reads %.9e A with pd high",
                                       lines, index, reading[index]));
                pd_checks = pd_checks + 1;
                pd = 1'b0;
                #1;
                sample;
                foreach (reading[index])
                    if (reading[index] != awake[index])
                        stop($sformatf(
                            "point %0d: output %0d is %.17g A after pd, %.17g A before",
                            lines, index, reading[index], awake[index]));
                pd_checks = pd_checks + 1;
            end else if (count > 0 || !$feof(points_file)) begin
                stop($sformatf("%s: line %0d is not a point", points_path, lines + 1));
            end
        end
        $fclose(points_file);
        $fclose(out_file);
        $display("mudgm_tb: %0d points, %0d power-down checks passed", lines, pd_checks);
        $finish;
    end

endmodule
