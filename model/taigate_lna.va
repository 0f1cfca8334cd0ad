// ----------------------------------------------------------------------------
// taigate_lna.va    Behavioural model of the Taigate LNA
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// Weakly nonlinear model of the core about its operating point, placed in
// the package with the coils outside, as the transistors are. Node
// voltages are increments. Each element returns to the pin that the core
// returns it to: the CG stage to VSS1, the CS stage, tank and output to
// VSS2, and R1 to VDD. Each of the four devices has its gate as a node of
// its own and is a cubic in its gate-source and drain-source voltages,
// with its body as a second gate.

module taigate_lna(rfin, source, interstage, tank, rfout, vdd, vss1, vss2);
    inout rfin, source, interstage, tank, rfout, vdd, vss1, vss2;
    electrical rfin, source, interstage, tank, rfout, vdd, vss1, vss2;
    electrical cg_gate, cg_cascode, cg_casg, cs_gate, cs_degen, cs_cascode, cs_casg;

    // ========================================================================
    // Parameters
    // ========================================================================

    // input
    parameter real    c_rfin         = 0;
    parameter real    c_input        = 7p    from (0:inf);
    parameter real    g_source       = 0;
    parameter real    c_source       = 0;

    // gate nodes
    parameter real    g_cg_gate      = 0;
    parameter real    c_cg_gate      = 3.6p;
    parameter real    g_cg_casg      = 0;
    parameter real    c_cg_casg      = 0.8p;
    parameter real    g_cs_gate      = 30u;
    parameter real    c_cs_gate      = 0;
    parameter real    g_cs_casg      = 0;
    parameter real    c_cs_casg      = 0.8p;

    // inner nodes
    parameter real    c_cg_casc      = 0;
    parameter real    g_interstage   = 1.5m;
    parameter real    c_interstage   = 0;
    parameter real    c_couple       = 1p    from [0:inf);
    parameter real    g_degen        = 8m    from (0:inf);
    parameter real    c_cs_degen     = 0;
    parameter real    c_cs_casc      = 0;

    // M1
    parameter real    gm_cg          = 30m   from [0:inf);
    parameter real    gds_cg         = 0     from [0:inf);
    parameter real    gm2_cg         = 0;
    parameter real    gmd_cg         = 0;
    parameter real    gds2_cg        = 0;
    parameter real    gm3_cg         = 0;
    parameter real    gm2d_cg        = 0;
    parameter real    gmd2_cg        = 0;
    parameter real    gds3_cg        = 0;
    parameter real    cds_cg         = 0;
    parameter real    cm_cg          = 0;
    parameter real    c_gs_cg        = 0;
    parameter real    c_gd_cg        = 0;
    parameter real    eta_cg         = 0     from [0:inf);

    // M2
    parameter real    gm_cg_casc     = 30m   from [0:inf);
    parameter real    gds_cg_casc    = 0     from [0:inf);
    parameter real    gm2_cg_casc    = 0;
    parameter real    gmd_cg_casc    = 0;
    parameter real    gds2_cg_casc   = 0;
    parameter real    gm3_cg_casc    = 0;
    parameter real    gm2d_cg_casc   = 0;
    parameter real    gmd2_cg_casc   = 0;
    parameter real    gds3_cg_casc   = 0;
    parameter real    cds_cg_casc    = 0;
    parameter real    cm_cg_casc     = 0;
    parameter real    c_gs_cg_casc   = 0;
    parameter real    c_gd_cg_casc   = 0;
    parameter real    eta_cg_casc    = 0     from [0:inf);

    // M3
    parameter real    gm_cs          = 30m   from [0:inf);
    parameter real    gds_cs         = 0     from [0:inf);
    parameter real    gm2_cs         = 0;
    parameter real    gmd_cs         = 0;
    parameter real    gds2_cs        = 0;
    parameter real    gm3_cs         = 0;
    parameter real    gm2d_cs        = 0;
    parameter real    gmd2_cs        = 0;
    parameter real    gds3_cs        = 0;
    parameter real    cds_cs         = 0;
    parameter real    cm_cs          = 0;
    parameter real    c_gs_cs        = 0;
    parameter real    c_gd_cs        = 0;
    parameter real    eta_cs         = 0     from [0:inf);

    // M4
    parameter real    gm_cs_casc     = 30m   from [0:inf);
    parameter real    gds_cs_casc    = 0     from [0:inf);
    parameter real    gm2_cs_casc    = 0;
    parameter real    gmd_cs_casc    = 0;
    parameter real    gds2_cs_casc   = 0;
    parameter real    gm3_cs_casc    = 0;
    parameter real    gm2d_cs_casc   = 0;
    parameter real    gmd2_cs_casc   = 0;
    parameter real    gds3_cs_casc   = 0;
    parameter real    cds_cs_casc    = 0;
    parameter real    cm_cs_casc     = 0;
    parameter real    c_gs_cs_casc   = 0;
    parameter real    c_gd_cs_casc   = 0;
    parameter real    eta_cs_casc    = 0     from [0:inf);

    // tank at each trim code
    parameter integer code           = 3     from [0:7];
    parameter real    c_tank0        = 700f;
    parameter real    c_tank1        = 700f;
    parameter real    c_tank2        = 700f;
    parameter real    c_tank3        = 700f;
    parameter real    c_tank4        = 700f;
    parameter real    c_tank5        = 700f;
    parameter real    c_tank6        = 700f;
    parameter real    c_tank7        = 700f;
    parameter real    g_tank0        = 0;
    parameter real    g_tank1        = 0;
    parameter real    g_tank2        = 0;
    parameter real    g_tank3        = 0;
    parameter real    g_tank4        = 0;
    parameter real    g_tank5        = 0;
    parameter real    g_tank6        = 0;
    parameter real    g_tank7        = 0;

    // output divider
    parameter real    c_top          = 400f  from [0:inf);
    parameter real    c_bottom       = 500f  from [0:inf);
    parameter real    g_divider      = 0.5m;

    // ========================================================================
    // Equations
    // ========================================================================

    real c_tank, g_tank;

    // Drain current about the operating point as the two-variable Taylor
    // series in vgs and vds, up to the third order.
    analog function real drain;
        input vgs, vds, gm, gds, gm2, gmd, gds2, gm3, gm2d, gmd2, gds3;
        real vgs, vds, gm, gds, gm2, gmd, gds2, gm3, gm2d, gmd2, gds3;
        begin
            drain = gm * vgs + gds * vds
                    + gm2 * vgs * vgs + gmd * vgs * vds + gds2 * vds * vds
                    + gm3 * vgs * vgs * vgs + gm2d * vgs * vgs * vds
                    + gmd2 * vgs * vds * vds + gds3 * vds * vds * vds;
        end
    endfunction

    analog begin
        case (code)
            0: begin c_tank = c_tank0; g_tank = g_tank0; end
            1: begin c_tank = c_tank1; g_tank = g_tank1; end
            2: begin c_tank = c_tank2; g_tank = g_tank2; end
            3: begin c_tank = c_tank3; g_tank = g_tank3; end
            4: begin c_tank = c_tank4; g_tank = g_tank4; end
            5: begin c_tank = c_tank5; g_tank = g_tank5; end
            6: begin c_tank = c_tank6; g_tank = g_tank6; end
            default: begin c_tank = c_tank7; g_tank = g_tank7; end
        endcase

        // input network
        I(rfin, vss1)   <+ c_rfin * ddt(V(rfin, vss1));
        I(rfin, source) <+ c_input * ddt(V(rfin, source));
        I(source, vss1) <+ g_source * V(source, vss1) + c_source * ddt(V(source, vss1));

        // gate nodes
        // M1's gate is bypassed and the cascode gates decoupled to their own
        // stage's ground. The CS gate takes the interstage through the
        // coupling capacitor.
        I(cg_gate, vss1)       <+ g_cg_gate * V(cg_gate, vss1) + c_cg_gate * ddt(V(cg_gate, vss1));
        I(cg_casg, vss1)       <+ g_cg_casg * V(cg_casg, vss1) + c_cg_casg * ddt(V(cg_casg, vss1));
        I(cs_casg, vss2)       <+ g_cs_casg * V(cs_casg, vss2) + c_cs_casg * ddt(V(cs_casg, vss2));
        I(interstage, cs_gate) <+ c_couple * ddt(V(interstage, cs_gate));
        I(cs_gate, vss2)       <+ g_cs_gate * V(cs_gate, vss2) + c_cs_gate * ddt(V(cs_gate, vss2));

        // inner nodes
        // The interstage loss is R1, which returns to VDD.
        I(cg_cascode, vss1) <+ c_cg_casc * ddt(V(cg_cascode, vss1));
        I(interstage, vdd)  <+ g_interstage * V(interstage, vdd);
        I(interstage, vss1) <+ c_interstage * ddt(V(interstage, vss1));
        I(cs_degen, vss2)   <+ g_degen * V(cs_degen, vss2) + c_cs_degen * ddt(V(cs_degen, vss2));
        I(cs_cascode, vss2) <+ c_cs_casc * ddt(V(cs_cascode, vss2));

        // devices
        // M1
        I(cg_cascode, source) <+ drain(V(cg_gate, source) - eta_cg * V(source, vss1), V(cg_cascode, source),
                         gm_cg, gds_cg, gm2_cg, gmd_cg, gds2_cg,
                         gm3_cg, gm2d_cg, gmd2_cg, gds3_cg)
                   + cm_cg * ddt(V(cg_gate, source)) + cds_cg * ddt(V(cg_cascode, source));
        I(cg_gate, source) <+ c_gs_cg * ddt(V(cg_gate, source));
        I(cg_gate, cg_cascode) <+ c_gd_cg * ddt(V(cg_gate, cg_cascode));
        // M2
        I(interstage, cg_cascode) <+ drain(V(cg_casg, cg_cascode) - eta_cg_casc * V(cg_cascode, vss1), V(interstage, cg_cascode),
                         gm_cg_casc, gds_cg_casc, gm2_cg_casc, gmd_cg_casc, gds2_cg_casc,
                         gm3_cg_casc, gm2d_cg_casc, gmd2_cg_casc, gds3_cg_casc)
                   + cm_cg_casc * ddt(V(cg_casg, cg_cascode)) + cds_cg_casc * ddt(V(interstage, cg_cascode));
        I(cg_casg, cg_cascode) <+ c_gs_cg_casc * ddt(V(cg_casg, cg_cascode));
        I(cg_casg, interstage) <+ c_gd_cg_casc * ddt(V(cg_casg, interstage));
        // M3
        I(cs_cascode, cs_degen) <+ drain(V(cs_gate, cs_degen) - eta_cs * V(cs_degen, vss2), V(cs_cascode, cs_degen),
                         gm_cs, gds_cs, gm2_cs, gmd_cs, gds2_cs,
                         gm3_cs, gm2d_cs, gmd2_cs, gds3_cs)
                   + cm_cs * ddt(V(cs_gate, cs_degen)) + cds_cs * ddt(V(cs_cascode, cs_degen));
        I(cs_gate, cs_degen) <+ c_gs_cs * ddt(V(cs_gate, cs_degen));
        I(cs_gate, cs_cascode) <+ c_gd_cs * ddt(V(cs_gate, cs_cascode));
        // M4
        I(tank, cs_cascode) <+ drain(V(cs_casg, cs_cascode) - eta_cs_casc * V(cs_cascode, vss2), V(tank, cs_cascode),
                         gm_cs_casc, gds_cs_casc, gm2_cs_casc, gmd_cs_casc, gds2_cs_casc,
                         gm3_cs_casc, gm2d_cs_casc, gmd2_cs_casc, gds3_cs_casc)
                   + cm_cs_casc * ddt(V(cs_casg, cs_cascode)) + cds_cs_casc * ddt(V(tank, cs_cascode));
        I(cs_casg, cs_cascode) <+ c_gs_cs_casc * ddt(V(cs_casg, cs_cascode));
        I(cs_casg, tank) <+ c_gd_cs_casc * ddt(V(cs_casg, tank));

        // tank and output divider
        I(tank, vss2)  <+ g_tank * V(tank, vss2) + c_tank * ddt(V(tank, vss2));
        I(tank, rfout) <+ c_top * ddt(V(tank, rfout));
        I(rfout, vss2) <+ g_divider * V(rfout, vss2) + c_bottom * ddt(V(rfout, vss2));
    end
endmodule
