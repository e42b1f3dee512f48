// hpf_seq with the port names and order that hpf_logic instantiates
module hpf_seq (
    input  VDDL, VSS, CLK, RST_N, CTRL0, CTRL1, CTRL2, FR, OUTW,
    output BOOST, BOOST_BIAS, BR1, BR2, BR3, BR4, READY, CLK_REQ
);

    hpf_seq_gates gates (
        .clk(CLK),
        .rst_n(RST_N),
        .ctrl({CTRL2, CTRL1, CTRL0}),
        .fr(FR),
        .outw(OUTW),
        .boost(BOOST),
        .boost_bias(BOOST_BIAS),
        .br({BR4, BR3, BR2, BR1}),
        .ready(READY),
        .clk_req(CLK_REQ)
    );

endmodule
