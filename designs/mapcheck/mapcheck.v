// Selects one of two nibbles, reports its parity and registers the parity.
module mapcheck (
    input  wire       clk,
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       select,
    input  wire       invert,
    output wire [3:0] y,
    output wire       parity,
    output wire       all_high_n,
    output reg        parity_q
);

    // SELECTOR
    wire [3:0] chosen = select ? b : a;

    assign y = invert ? ~chosen : chosen;

    // PARITY AND ALL-HIGH FLAGS
    assign parity     = ^chosen;
    assign all_high_n = ~&chosen;

    // REGISTER
    always @(posedge clk)
        parity_q <= parity;

endmodule
