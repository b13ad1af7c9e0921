// ----------------------------------------------------------------------
// trim_control_model.sv  behavioural reference of trim_control
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_control_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  trim,
    output logic [15:0] sel
);

    localparam int RESET_CODE    = 8;
    localparam int RELEASE_EDGES = 2;
    localparam int UNKNOWN       = -1;

    int edges_since_release = 0;
    int code                = UNKNOWN;

    // trim at the last three edges, newest first
    int history [0:2]       = '{UNKNOWN, UNKNOWN, UNKNOWN};

    // The code path stays in reset until the second edge after rst_n
    // rises, and the pins are first sampled at the third.
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            edges_since_release = 0;
            history             = '{RESET_CODE, RESET_CODE, RESET_CODE};
            code                = RESET_CODE;
        end else if (edges_since_release < RELEASE_EDGES) begin
            edges_since_release++;
        end else begin
            // taken when the samples of two and three edges ago agree
            if (history[1] == history[2] && history[1] != UNKNOWN)
                code = history[1];
            history[2] = history[1];
            history[1] = history[0];
            history[0] = $isunknown(trim) ? UNKNOWN : int'(trim);
        end

    assign sel = (code == UNKNOWN) ? 16'bx : 16'b1 << code;

endmodule
