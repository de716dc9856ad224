// One inverter from input to output
module inv1 (
    input  a,
    output y
);
    assign y = ~a;
endmodule
