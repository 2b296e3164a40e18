// Bench adapter: hawcs_logic behind one input vector and one output vector, for ngspice's d_cosim
// (Icarus, simulation="ivlng"). Not part of the product; the product RTL is rtl/hawcs_logic.sv.
`timescale 1ns/1ps
module hawcs_logic_cosim (
    input  wire [10:0] din,   // {hit, trim_in[4:0], trim_load, trim_start, en, rst_n, clk}
    output wire [14:0] dout   // {busy, trim[4:0], count[7:0], tp}
);
    wire       tp, busy;
    wire [7:0] count;
    wire [4:0] trim;
    hawcs_logic u (
        .clk(din[0]), .rst_n(din[1]), .en(din[2]), .trim_start(din[3]), .trim_load(din[4]),
        .trim_in(din[9:5]), .hit(din[10]),
        .tp(tp), .count(count), .trim(trim), .busy(busy)
    );
    assign dout = {busy, trim, count, tp};
endmodule
