`timescale 1ns/1ps

// Wake-up and fast-restore sequencer for the AC-coupling high-pass filter. After
// reset releases, the first clock edge starts a 7-bit cycle count: we boost for 64
// cycles (with the boost bias on in the second half), let the filter settle for 32
// more, then raise ready and freeze the count. In Run with fr high, four high
// samples of the restore comparator's flag in a row start a restore, which sets the
// count back to 32 and drops ready, so the same decode pulls VA to VB for 32 cycles
// with the bias on and settles for 32 more, while the branch enables keep the code.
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
    logic       settled;
    logic [4:1] code;

    logic       flag;
    logic       detect_rst_n;
    logic [1:0] sample;
    logic       start;

    // Cycle count
    // In Run the count's two low bits count high samples of the flag, from 96. A
    // restore starts from count 32 and ends, as the wake-up does, at 96.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active  <= 1'b0;
            count   <= '0;
            awake   <= 1'b0;
            settled <= 1'b0;
        end else begin
            active <= 1'b1;
            if (count[6])
                settled <= 1'b1;
            if (start) begin
                count <= 7'd32;
                awake <= 1'b0;
            end else if (awake) begin
                if (sample[1])
                    count[1:0] <= count[1:0] + 2'd1;
                else
                    count[1:0] <= 2'd0;
            end else begin
                if (active)
                    count <= count + 7'd1;
                if (count == 7'd95)
                    awake <= 1'b1;
            end
        end
    end

    // Comparator flag
    // outw is asynchronous. FR low clears the synchroniser at once, so the first
    // edge after FR rises clears any count of high samples left from before.
    assign flag = fr & outw;
    assign detect_rst_n = rst_n & fr;

    always_ff @(posedge clk or negedge detect_rst_n) begin
        if (!detect_rst_n)
            sample <= '0;
        else
            sample <= {sample[0], flag & awake};
    end

    assign start = awake & sample[1] & (count[1:0] == 2'd3);

    // Thermometer code
    assign code[1] = |ctrl;
    assign code[2] = ctrl[2] | ctrl[1];
    assign code[3] = ctrl[2] | (ctrl[1] & ctrl[0]);
    assign code[4] = ctrl[2];

    // Output decode
    // We use count[6] and count[5] in one polarity each, so the decode cannot
    // glitch where both flip together at cycle 64, nor where a restore sets
    // the count from 96 to 32 and only count[6] falls. settled follows count[6]
    // a cycle later, when the branch term is already low, and keeps the branches
    // at the code through every restore.
    assign boost      = active & ~count[6];
    assign boost_bias = active & ~count[6] & count[5];
    assign br         = {4{active}} & ({4{~count[6] & ~settled}} | code);
    assign ready      = awake;

    // Clock request
    // The clock gate latches this while CLK is low. A detection holds it until a
    // low sample has cleared the count; with fr low there is none in Run.
    assign clk_req = ~awake | flag | (|sample) | (fr & |count[1:0]);

endmodule
