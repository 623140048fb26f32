// ---------------------------------------------------------------------------
//  mudgm.sv    real-number model of the output currents
// ---------------------------------------------------------------------------
// Each output follows the beta multiplier's current law,
//
//   I = I8 (R(code) / R8)^-a (T / T0)^b (1 + s (VDD - Vnom)),
//
// with R(code) counted in rppd units of Rs and I8 the current at code 8,
// T0 and Vnom. The fitted figures enter as inputs, one set for the sinks and
// one for the sources, because the two kinds of output differ in compliance
// and so in supply slope. While pd is high every output is 0.0. The wake
// time after pd falls is not modelled, and the law holds again at once.

module mudgm (
    input  real        vdd,        // V
    input  real        temp_c,     // C
    input  logic [3:0] trim,
    input  logic       pd,         // high for power-down
    input  real        vnom,       // V, where i8 and s were taken
    input  real        i8_sink,    // A
    input  real        a_sink,
    input  real        b_sink,
    input  real        s_sink,     // 1/V
    input  real        i8_source,  // A
    input  real        a_source,
    input  real        b_source,
    input  real        s_source,   // 1/V
    output real        isnk0,
    output real        isnk1,
    output real        isnk2,
    output real        isnk3,
    output real        isrc0,
    output real        isrc1
);

    // -----------------------------------------------------------------------
    //  Rs in units
    // -----------------------------------------------------------------------
    // 41 base units stay in. A switch shorts its segment of 8, 4, 2 or 1
    // units while its bit is high, so a higher code gives more current. The
    // switches' on-resistance, under a tenth of a unit, is left out.
    localparam real BASE_UNITS = 41.0;
    localparam real R8_UNITS   = 48.0;
    localparam real T0_K       = 300.15;

    real rs_units;
    real r_ratio;
    real t_ratio;
    real sink;
    real source;

    assign rs_units = BASE_UNITS
                    + 8.0 * (trim[3] ? 0.0 : 1.0)
                    + 4.0 * (trim[2] ? 0.0 : 1.0)
                    + 2.0 * (trim[1] ? 0.0 : 1.0)
                    + 1.0 * (trim[0] ? 0.0 : 1.0);
    assign r_ratio  = rs_units / R8_UNITS;
    assign t_ratio  = (temp_c + 273.15) / T0_K;

    // -----------------------------------------------------------------------
    //  Output currents
    // -----------------------------------------------------------------------
    assign sink   = i8_sink * $pow(r_ratio, -a_sink) * $pow(t_ratio, b_sink)
                  * (1.0 + s_sink * (vdd - vnom));
    assign source = i8_source * $pow(r_ratio, -a_source) * $pow(t_ratio, b_source)
                  * (1.0 + s_source * (vdd - vnom));

    // -----------------------------------------------------------------------
    //  Power-down
    // -----------------------------------------------------------------------
    assign isnk0 = pd ? 0.0 : sink;
    assign isnk1 = pd ? 0.0 : sink;
    assign isnk2 = pd ? 0.0 : sink;
    assign isnk3 = pd ? 0.0 : sink;
    assign isrc0 = pd ? 0.0 : source;
    assign isrc1 = pd ? 0.0 : source;

endmodule
