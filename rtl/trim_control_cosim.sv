// ----------------------------------------------------------------------
// trim_control_cosim.sv  trim_control with one input and one output vector
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// pins = {clk, rst_n, trim[3:0]}
module trim_control_cosim (
    input  logic [5:0]  pins,
    output logic [15:0] sel
);

    trim_control trim_control (
        .clk   (pins[5]),
        .rst_n (pins[4]),
        .trim  (pins[3:0]),
        .sel   (sel)
    );

endmodule
