// Drives one output from two gates.
module mapcheck (
    input  wire a,
    input  wire b,
    output wire y
);

    assign y = ~(a & b);
    assign y = ~a;

endmodule
