// Shift register, shaping-table encoder and retiming flops of the shaper.
//
// data is sampled on every rising clk edge, so each 125 Mb/s bit fills four
// symbols of the register (a0 newest). At 500 MHz a slow flop leaves time for
// one inverting gate only, so every product term of the encoder is formed from
// the incoming sample and registered one symbol early in both polarities, and
// each retiming flop sees a single NAND, NOR or AOI of registered terms. The
// outputs follow the register one clock after the sampling edge, and reset
// parks the DAC at code 0 with both balance units on.

module shaper_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       data,
    output logic [5:0] unit_p,
    output logic [5:0] unit_n,
    output logic [1:0] bal
);

    // reset synchroniser
    // The release reaches 31 flops, too many for one small flop to meet
    // recovery at the slow corner, so the second stage is two flops that
    // each reset half of the logic. Four would meet recovery but miss removal.
    logic       reset_first;
    logic [1:0] reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_first <= 1'b0;
        else        reset_first <= 1'b1;
    end

    for (genvar k = 0; k < 2; k++) begin : g_reset
        reset_flop flop (
            .clk, .reset_n(rst_n), .d(reset_first), .q(reset_n[k])
        );
    end

    // shift register
    // a3 has no flop of its own, because every term that uses it is formed
    // from a2 one clock early.
    logic a0, a1, a2;

    always_ff @(posedge clk or negedge reset_n[0]) begin
        if (!reset_n[0]) {a2, a1, a0} <= '0;
        else          {a2, a1, a0} <= {a1, a0, data};
    end

    // product terms, one symbol early
    // Each term holds its product for the register state that the same edge
    // loads. Reset values are those of the all-zero state. The terms of b0 and
    // b2 are kept in both polarities, because an OR cell of the kit takes half
    // the clock at ss_n40C_1v60.
    logic a0_not_a1, a0_a3, not_a2_a3, a1_a2, a0_a1, a2_a3;
    logic a0_not_a1_n, a0_a3_n, not_a2_a3_n, a0_a1_n, a2_a3_n;
    logic not_a0_not_a1, not_a2_not_a3, low_full_scale;

    always_ff @(posedge clk or negedge reset_n[0]) begin
        if (!reset_n[0]) begin
            {a0_not_a1, a0_a3, not_a2_a3, a1_a2, a0_a1, a2_a3} <= '0;
        end else begin
            a0_not_a1 <= data & ~a0;
            a0_a3     <= data & a2;
            not_a2_a3 <= ~a1 & a2;
            a1_a2     <= a0 & a1;
            a0_a1     <= data & a0;
            a2_a3     <= a1 & a2;
        end
    end

    always_ff @(posedge clk or negedge reset_n[1]) begin
        if (!reset_n[1]) begin
            {a0_not_a1_n, a0_a3_n, not_a2_a3_n, a0_a1_n, a2_a3_n} <= '1;
            {not_a0_not_a1, not_a2_not_a3, low_full_scale} <= '1;
        end else begin
            a0_not_a1_n    <= ~(data & ~a0);
            a0_a3_n        <= ~(data & a2);
            not_a2_a3_n    <= ~(~a1 & a2);
            a0_a1_n        <= ~(data & a0);
            a2_a3_n        <= ~(a1 & a2);
            not_a0_not_a1  <= ~(data | a0);
            not_a2_not_a3  <= ~(a1 | a2);
            low_full_scale <= ~(data | a2 | (a0 & a1));
        end
    end

    // encoder, one gate deep
    // Mid level is b2 alone (states 1100 and 0011), full scale is 0000, 0100,
    // 0010 and 1111.
    logic b0, b1, b2, b0_n, b1_n, b2_n, mid_level, full_scale;

    assign b0         = ~(a0_not_a1_n & a0_a3_n & not_a2_a3_n);
    assign b0_n       = ~(a0_not_a1 | a0_a3 | not_a2_a3);
    assign b1         = a1_a2;
    assign b1_n       = ~a1_a2;
    assign b2         = ~(a0_a1_n & a2_a3_n);
    assign b2_n       = ~(a0_a1 | a2_a3);
    assign mid_level  = (a0_a1 & not_a2_not_a3) | (not_a0_not_a1 & a2_a3);
    assign full_scale = low_full_scale | (a0_a3 & a1_a2);

    // retiming flops
    // Units 1 and 2 and units 3 to 5 have equal flops on purpose, one per
    // pre-driver. Each sits in its own retime_flop instance, which synthesis
    // keeps apart until mapping so that it cannot merge them.
    logic [5:0] code_p, code_n;
    logic [1:0] balance;

    assign code_p  = {b2, b2, b2, b1, b1, b0};
    assign code_n  = {b2_n, b2_n, b2_n, b1_n, b1_n, b0_n};
    assign balance = {full_scale, ~mid_level};

    for (genvar i = 0; i < 6; i++) begin : g_unit
        retime_flop #(.RESET(1'b0)) flop_p (
            .clk, .reset_n(reset_n[0]), .d(code_p[i]), .q(unit_p[i])
        );
        retime_flop #(.RESET(1'b1)) flop_n (
            .clk, .reset_n(reset_n[1]), .d(code_n[i]), .q(unit_n[i])
        );
    end

    for (genvar i = 0; i < 2; i++) begin : g_bal
        retime_flop #(.RESET(1'b1)) flop (
            .clk, .reset_n(reset_n[1]), .d(balance[i]), .q(bal[i])
        );
    end

endmodule

module retime_flop #(
    parameter bit RESET = 1'b0
) (
    input  logic clk,
    input  logic reset_n,
    input  logic d,
    output logic q
);

`ifdef SYNTHESIS
    // Every retiming flop is the one kit cell with both set and reset, the
    // unused pin tied off, so that the P and N units share one clock-to-output
    // delay. Synthesis would otherwise pick a reset flop for one side and a set
    // flop for the other. The flop's weak output rises much later than it falls
    // into the wire and pre-driver, so a buffer drives them, and the flop sees
    // only the buffer's input.
    logic state;

    sky130_fd_sc_hd__dfbbp_1 flop (
        .CLK(clk), .D(d),
        .RESET_B(RESET ? 1'b1 : reset_n),
        .SET_B(RESET ? reset_n : 1'b1),
        .Q(state), .Q_N()
    );
    sky130_fd_sc_hd__buf_2 driver (.A(state), .X(q));
`else
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) q <= RESET;
        else          q <= d;
    end
`endif

endmodule

module reset_flop (
    input  logic clk,
    input  logic reset_n,
    input  logic d,
    output logic q
);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) q <= 1'b0;
        else          q <= d;
    end

endmodule
