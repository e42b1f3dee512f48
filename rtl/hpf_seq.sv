`timescale 1ns/1ps

// Wake-up and fast-restore sequencer for the AC-coupling high-pass filter. After
// reset releases, the first clock edge starts a 7-bit cycle count: we boost for 64
// cycles (with the boost bias on in the second half), let the filter settle for 32
// more, then raise ready and freeze the count. In Run with fr high, four high
// samples of the restore comparator's flag in a row start a restore, which pulls
// VA to VB for 32 cycles with the bias on, settles for 32 and holds ready low
// throughout. The branch enables decode ctrl as a thermometer code without the
// clock, so a code change needs no new wake-up.
module hpf_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] ctrl,
    input  logic       fr,
    input  logic       outw,
    output logic       boost,
    output logic       boost_bias,
    output logic [4:1] br,
    output logic       ready,
    output logic       clk_req
);

    logic       active;
    logic [6:0] count;
    logic       awake;
    logic [4:1] code;

    logic       flag;
    logic       detect_rst_n;
    logic [1:0] sample;
    logic [1:0] hits;
    logic       start;
    logic       restoring;
    logic       pull;
    logic [5:0] slot;

    // Cycle count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            count  <= '0;
            awake  <= 1'b0;
        end else begin
            active <= 1'b1;
            if (active && !awake)
                count <= count + 7'd1;
            if (count == 7'd95)
                awake <= 1'b1;
        end
    end

    // Comparator flag
    // outw is asynchronous. FR low clears the detector at once, so a count left
    // over when the clock stopped can never finish a later restore.
    assign flag = fr & outw;
    assign detect_rst_n = rst_n & fr;

    always_ff @(posedge clk or negedge detect_rst_n) begin
        if (!detect_rst_n) begin
            sample <= '0;
            hits   <= '0;
        end else begin
            sample <= {sample[0], flag & awake & ~restoring};
            if (!sample[1] || restoring)
                hits <= '0;
            else if (hits != 2'd3)
                hits <= hits + 2'd1;
        end
    end

    assign start = sample[1] & (hits == 2'd3);

    // Restore slot
    // Once started a restore runs to its end whatever fr does; only reset stops it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restoring <= 1'b0;
            pull      <= 1'b0;
            slot      <= '0;
        end else if (restoring) begin
            slot <= slot + 6'd1;
            if (slot == 6'd31)
                pull <= 1'b0;
            if (slot == 6'd63)
                restoring <= 1'b0;
        end else if (start) begin
            restoring <= 1'b1;
            pull      <= 1'b1;
            slot      <= '0;
        end
    end

    // Thermometer code
    assign code[1] = |ctrl;
    assign code[2] = ctrl[2] | ctrl[1];
    assign code[3] = ctrl[2] | (ctrl[1] & ctrl[0]);
    assign code[4] = ctrl[2];

    // Output decode
    // We use count[6] and count[5] in one polarity each, so the decode cannot
    // glitch where both flip together at cycle 64. After the wake-up the count
    // terms hold at zero and the restore terms are flops, so no edge glitches.
    assign boost      = (active & ~count[6]) | pull;
    assign boost_bias = (active & ~count[6] & count[5]) | pull;
    assign br         = {4{active}} & ({4{~count[6]}} | code);
    assign ready      = awake & ~restoring;

    // Clock request
    // The clock gate latches this while CLK is low. A detection holds it until a
    // low sample has cleared the count.
    assign clk_req = ~awake | restoring | flag | (|sample) | (|hits);

endmodule
