// riage: a small combinational design for mapping checks: 4-bit equality
// and greater-than, a 3-input majority and a 9-input parity. No constants,
// no flip-flops.
module small (
    input  [3:0] a,
    input  [3:0] b,
    input        c,
    output       eq,
    output       gt,
    output       maj,
    output       par
);
    assign eq  = (a == b);
    assign gt  = (a > b);
    assign maj = (a[0] & b[0]) | (a[0] & c) | (b[0] & c);
    assign par = ^{a, b, c};
endmodule
