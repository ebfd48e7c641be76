// ESPRA controller wrapped for ngspice's d_cosim (built with vlnggen).
// One input vector and one output vector only: vlnggen lists the ports of the
// top module in Verilator's order, which is not the declaration order when
// there are several scalar ports. d_cosim maps the first node of its vector
// to the MSB: the d_cosim input vector is [dn dp tm rst_n clk] and the output
// vector is [route_a trk_b trk_a refn refp fb sample raw1 raw0 eoc
// code7 .. code0] (see the controller's SPICE subcircuit).

module espra_ctrl_cosim (
    input  logic [4:0]  din,     // {dn, dp, tm, rst_n, clk}
    output logic [17:0] dout     // {route_a, trk_b, trk_a, refn, refp, fb,
                                 //  sample, raw[1:0], eoc, code}
);

    espra_ctrl u_ctrl (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .tm      (din[2]),
        .dp      (din[3]),
        .dn      (din[4]),
        .code    (dout[7:0]),
        .eoc     (dout[8]),
        .raw     (dout[10:9]),
        .sample  (dout[11]),
        .fb      (dout[12]),
        .refp    (dout[13]),
        .refn    (dout[14]),
        .trk_a   (dout[15]),
        .trk_b   (dout[16]),
        .route_a (dout[17])
    );

endmodule
