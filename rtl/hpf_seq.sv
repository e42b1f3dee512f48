`timescale 1ns/1ps

// Wake-up sequencer for the AC-coupling high-pass filter. After reset releases,
// the first clock edge starts a 7-bit cycle count: we boost for 64 cycles (with
// the boost bias on in the second half), let the filter settle for 32 more, then
// raise ready and freeze the count. From the end of boost on, the branch enables
// decode ctrl as a thermometer code without the clock, so a code change needs no
// new wake-up.
module hpf_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] ctrl,
    output logic       boost,
    output logic       boost_bias,
    output logic [4:1] br,
    output logic       ready
);

    logic       active;
    logic [6:0] count;
    logic [4:1] code;

    // Cycle count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            count  <= '0;
            ready  <= 1'b0;
        end else begin
            active <= 1'b1;
            if (active && !ready)
                count <= count + 7'd1;
            if (count == 7'd95)
                ready <= 1'b1;
        end
    end

    // Thermometer code
    assign code[1] = |ctrl;
    assign code[2] = ctrl[2] | ctrl[1];
    assign code[3] = ctrl[2] | (ctrl[1] & ctrl[0]);
    assign code[4] = ctrl[2];

    // Output decode
    // We use count[6] and count[5] in one polarity each, so the decode cannot
    // glitch where both flip together at cycle 64.
    assign boost      = active & ~count[6];
    assign boost_bias = active & ~count[6] & count[5];
    assign br         = {4{active}} & ({4{~count[6]}} | code);

endmodule
