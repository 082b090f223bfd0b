`timescale 1ns / 1ps

module counter (
    input  wire       CLK,
    input  wire       RESET_N,
    input  wire       STEP,
    input  wire       UP,
    input  wire       DOWN,
    output reg  [5:0] Q
);

    // end stops
    wire at_top    = &Q;
    wire at_bottom = ~|Q;

    // both flags high is no comparator state, and it holds the code
    wire count_up   = STEP & UP & ~DOWN & ~at_top;
    wire count_down = STEP & DOWN & ~UP & ~at_bottom;

    always @(negedge CLK or negedge RESET_N)
        // mid-scale, so that one step down from reset flips every bit
        if (!RESET_N)
            Q <= 6'd32;
        else if (count_up)
            Q <= Q + 6'd1;
        else if (count_down)
            Q <= Q - 6'd1;

endmodule
