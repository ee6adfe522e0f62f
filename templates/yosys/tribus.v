// riage: a small combinational design with a three-state bus for mapping
// checks: a 4-bit bus `bus` driven by two three-state drivers with
// complementary enables from one select (a drives it while sel is low, b
// while sel is high), so the bus is always driven by exactly one driver
// and never contended; then z = bus & c, and p = ^(a ^ b) as ordinary
// logic beside it. 13 inputs (8192 vectors), no constants in the logic,
// no flip-flops.
module tribus (
    input  [3:0] a,
    input  [3:0] b,
    input  [3:0] c,
    input        sel,
    output [3:0] z,
    output       p
);
    wire [3:0] bus;
    assign bus = sel ? 4'bz : a;
    assign bus = sel ? b : 4'bz;
    assign z = bus & c;
    assign p = ^(a ^ b);
endmodule
