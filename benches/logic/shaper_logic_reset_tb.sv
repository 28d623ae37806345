// Reset test of shaper_logic, counting unknown outputs and wrong reset-code bits
`timescale 1ns / 1ps

module shaper_logic_reset_tb;

    localparam int RESET_CLOCKS = 8;
    localparam int RELEASED_CLOCKS = 10;
    localparam int SHOWN_ERRORS = 10;

    // reset code: P side low, N side high, both balance units on
    localparam logic [13:0] RESET_CODE = {6'b000000, 6'b111111, 2'b11};

    // The clock starts high and toggles from 4 ns, so the first sample (4.5 ns) comes
    // after the reset has reached every flop and before the first rising edge (5 ns).
    // A flop without reset is still unknown there.
    logic clk = 1'b1;
    logic rst_n = 1'b1;
    logic data = 1'b1;
    wire [5:0] unit_p;
    wire [5:0] unit_n;
    wire [1:0] bal;

    shaper_logic dut (.clk, .rst_n, .data, .unit_p, .unit_n, .bal);

    initial begin
        #4;
        forever #1 clk = ~clk;
    end

    // sample every output bit half a nanosecond before each rising edge
    int unknown_outputs = 0;
    int reset_code_errors = 0;
    int shown = 0;
    bit sampling = 1'b0;

    always @(negedge clk) begin
        logic [13:0] observed;
        #0.5;
        if (sampling) begin
            observed = {unit_p, unit_n, bal};
            for (int i = 0; i < 14; i++) begin
                if ($isunknown(observed[i])) unknown_outputs++;
                else if (observed[i] != RESET_CODE[i]) reset_code_errors++;
            end
            if (observed !== RESET_CODE && shown < SHOWN_ERRORS) begin
                $display("%0t ps: rst_n %b outputs %b, reset code %b", $time, rst_n, observed,
                         RESET_CODE);
                shown++;
            end
        end
    end

    // Data is high during reset, which the reset must override, and low from one clock
    // before the release. The register then stays clear, so every output up to the end
    // of the window must still be the reset code.
    initial begin
        #0.5 rst_n = 1'b0;
        sampling = 1'b1;
        repeat (RESET_CLOCKS - 1) @(negedge clk);
        data = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (RELEASED_CLOCKS) @(negedge clk);
        #1 sampling = 1'b0;

        $display("reset_code_errors = %0d", reset_code_errors);
        $display("unknown_outputs = %0d", unknown_outputs + reset_code_errors);
        $finish;
    end

endmodule
