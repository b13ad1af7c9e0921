// ----------------------------------------------------------------------
// trim_control.sv  synchronised trim register with one-hot tap select
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  trim,
    output logic [15:0] sel
);

    localparam logic [3:0] RESET_CODE = 4'd8;

    // reset release
    logic [1:0] release_sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    assign rst_sync_n = release_sync[1];

    // code synchroniser and second sample
    logic [3:0] trim_meta, trim_sync, trim_last;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            trim_meta <= RESET_CODE;
            trim_sync <= RESET_CODE;
            trim_last <= RESET_CODE;
        end else begin
            trim_meta <= trim;
            trim_sync <= trim_meta;
            trim_last <= trim_sync;
        end

    // tap select
    // The select is a register of its own, not a decoder, so that it
    // changes in one clock edge and never glitches through another tap.
    // A code is taken only when two samples agree, because bits skewed
    // across an edge give one wrong sample, which a stopped clock would
    // otherwise hold.
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n)                 sel <= 16'b1 << RESET_CODE;
        else if (trim_sync == trim_last) sel <= 16'b1 << trim_sync;

endmodule
