`timescale 1ns/1ps

// Sequencer with one packed input and one packed output for ngspice d_cosim
module hpf_seq_cosim (
    input  logic [6:0] inputs,
    output logic [7:0] outputs
);

    logic       boost;
    logic       boost_bias;
    logic [4:1] br;
    logic       ready;
    logic       clk_req;

    // d_cosim maps each vector MSB first onto the instance's port list, so the deck
    // lists [outw fr ctrl2 ctrl1 ctrl0 en clk] and [clkreq ready br4 br3 br2 br1 bias boost].
    // The bench runs the clock freely and only records clk_req, since the clock gate
    // that obeys it sits outside the RTL.
    hpf_seq sequencer (
        .clk(inputs[0]),
        .rst_n(inputs[1]),
        .ctrl(inputs[4:2]),
        .fr(inputs[5]),
        .outw(inputs[6]),
        .boost(boost),
        .boost_bias(boost_bias),
        .br(br),
        .ready(ready),
        .clk_req(clk_req)
    );

    assign outputs = {clk_req, ready, br, boost_bias, boost};

endmodule
