// Self-checking testbench of shaper_logic against the shaping table
`timescale 1ns / 1ps

module shaper_logic_tb;

    localparam int RESET_CLOCKS = 6;
    localparam int LEAD_CLOCKS = 8;
    localparam int TAIL_CLOCKS = 8;
    localparam int SYMBOLS_PER_BIT = 4;
    localparam int PRBS_PERIOD = 511;
    localparam int SHOWN_MISMATCHES = 10;

    // The clock starts high and toggles from 4 ns, so the first sample (4.5 ns) comes
    // after the reset has reached every flop and before the first rising edge (5 ns).
    logic clk = 1'b1;
    logic rst_n = 1'b1;
    logic data = 1'b0;
    wire [5:0] unit_p;
    wire [5:0] unit_n;
    wire [1:0] bal;

    shaper_logic dut (.clk, .rst_n, .data, .unit_p, .unit_n, .bal);

    initial begin
        #4;
        forever #1 clk = ~clk;
    end

    // shaping table
    // Rows are a0 a1 a2 a3 (a0 newest) -> units high, b0 b1 b2. The eight thermometer
    // states are Table II of the raised-cosine reference (section IV), the other eight
    // follow its equations (3) to (5).
    function automatic logic [5:0] table_row(input logic [0:3] state);
        case (state)
            4'b0000: return {3'd0, 3'b000};  // 0
            4'b1000: return {3'd1, 3'b100};  // 1/6
            4'b1100: return {3'd3, 3'b001};  // 1/2
            4'b1110: return {3'd5, 3'b011};  // 5/6
            4'b1111: return {3'd6, 3'b111};  // 1
            4'b0111: return {3'd5, 3'b011};  // 5/6
            4'b0011: return {3'd3, 3'b001};  // 1/2
            4'b0001: return {3'd1, 3'b100};  // 1/6
            4'b0100: return {3'd0, 3'b000};  // 0
            4'b0010: return {3'd0, 3'b000};  // 0
            4'b1010: return {3'd1, 3'b100};  // 1/6
            4'b0110: return {3'd2, 3'b010};  // 1/3
            4'b1001: return {3'd1, 3'b100};  // 1/6
            4'b0101: return {3'd1, 3'b100};  // 1/6
            4'b1101: return {3'd4, 3'b101};  // 2/3
            4'b1011: return {3'd4, 3'b101};  // 2/3
            default: return 'x;
        endcase
    endfunction

    // outputs for one code, as {unit_p, unit_n, bal}
    function automatic logic [13:0] outputs_for(input logic [0:2] code);
        logic [5:0] p;
        logic       mid_level, full_scale;
        p = {code[2], code[2], code[2], code[1], code[1], code[0]};
        mid_level = code == 3'b001;
        full_scale = code[0] == code[1] && code[1] == code[2];
        return {p, ~p, full_scale, ~mid_level};
    endfunction

    // reference register
    // The expected outputs take the state one edge late, as the retiming flops do.
    logic [0:3] state = '0;
    logic [0:3] checked_state = '0;

    always @(posedge clk) begin
        checked_state <= state;
        if (!rst_n) state <= '0;
        else        state <= {data, state[0:2]};
    end

    // compare every output bit half a nanosecond before each rising edge
    int failures = 0;
    int mismatched_cycles = 0;
    bit seen [16];

    always @(negedge clk) begin
        logic [5:0] entry;
        logic [13:0] expected, observed;
        int wrong;
        #0.5;
        entry = table_row(checked_state);
        expected = outputs_for(entry[2:0]);
        observed = {unit_p, unit_n, bal};
        wrong = 0;
        for (int i = 0; i < 14; i++)
            if (observed[i] !== expected[i]) wrong++;
        if (wrong > 0) begin
            if (mismatched_cycles < SHOWN_MISMATCHES)
                $display("%0t ps: state %b expected %b got %b", $time, checked_state,
                         expected, observed);
            mismatched_cycles++;
            failures += wrong;
        end
        if (rst_n) seen[checked_state] = 1'b1;
    end

    // stimulus
    logic [8:0] lfsr;
    logic       next_bit;

    task automatic send(input logic value, input int clocks);
        data = value;
        repeat (clocks) @(negedge clk);
    endtask

    task automatic send_prbs9(input int clocks_per_bit);
        lfsr = '1;
        repeat (PRBS_PERIOD) begin
            next_bit = lfsr[8] ^ lfsr[4];
            lfsr = {lfsr[7:0], next_bit};
            send(next_bit, clocks_per_bit);
        end
    endtask

    initial begin
        // table check
        for (int row = 0; row < 16; row++) begin
            logic [5:0] entry;
            entry = table_row(row);
            if (entry[5:3] != entry[2] + 2 * entry[1] + 3 * entry[0]) begin
                $display("table row %b: %0d units against code %b", row[3:0], entry[5:3],
                         entry[2:0]);
                failures++;
            end
        end

        // reset, released midway between rising edges
        #0.5 rst_n = 1'b0;
        repeat (RESET_CLOCKS) @(negedge clk);
        rst_n = 1'b1;

        // Zeros after the release clear the register whatever the synchroniser depth.
        send(1'b0, LEAD_CLOCKS);

        // one PRBS-9 period at 125 Mb/s, then one at a new bit every clock
        send_prbs9(SYMBOLS_PER_BIT);
        send_prbs9(1);
        send(1'b0, TAIL_CLOCKS);

        for (int i = 0; i < 16; i++)
            if (!seen[i]) begin
                $display("register state %b never reached", i[3:0]);
                failures++;
            end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
