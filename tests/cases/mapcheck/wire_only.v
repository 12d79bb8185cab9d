// Passes one input straight to the output.
module mapcheck (
    input  wire a,
    output wire y
);

    assign y = a;

endmodule
