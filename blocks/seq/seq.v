// B4: step sequencer and clock divider (OXSTEP specification, B4).
// A 4-bit step counter n counts master-clock rising edges modulo 16. Each step selects one branch
// j of the biquad's input capacitor array (C_Jj = C_J sin(j*pi/8), the thesis's eq. 3.12) with
// j = k(n) = 0,1,2,3,4,3,2,1 over each half period (k = 0: no branch), and sign gives the half
// (1: n = 0..7, positive), so that the input follows sin(2*pi*n/16) (eq. 3.11).
// sign is the clock divided by 16 and frame marks step 0. Every output is a flop output;
// rst_n (active low, asynchronous) sets step 0.
`timescale 1ns/1ps
`default_nettype none

module seq (
    input  wire clk,
    input  wire rst_n,
    output reg  sel1,
    output reg  sel2,
    output reg  sel3,
    output reg  sel4,
    output reg  sign,
    output reg  frame
);
    reg  [3:0] n;
    wire [3:0] n_next = n + 4'd1;

    // k(n): the branch of step n, 0 for none
    function automatic [2:0] level(input [3:0] step);
        case (step)
            4'd0:  level = 3'd0;
            4'd1:  level = 3'd1;
            4'd2:  level = 3'd2;
            4'd3:  level = 3'd3;
            4'd4:  level = 3'd4;
            4'd5:  level = 3'd3;
            4'd6:  level = 3'd2;
            4'd7:  level = 3'd1;
            4'd8:  level = 3'd0;
            4'd9:  level = 3'd1;
            4'd10: level = 3'd2;
            4'd11: level = 3'd3;
            4'd12: level = 3'd4;
            4'd13: level = 3'd3;
            4'd14: level = 3'd2;
            default: level = 3'd1;
        endcase
    endfunction

    wire [2:0] k_next = level(n_next);

    // the outputs are registered from the next step's decode: they change with n, on the edge
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n     <= 4'd0;
            sel1  <= 1'b0;
            sel2  <= 1'b0;
            sel3  <= 1'b0;
            sel4  <= 1'b0;
            sign  <= 1'b1;
            frame <= 1'b1;
        end else begin
            n     <= n_next;
            sel1  <= (k_next == 3'd1);
            sel2  <= (k_next == 3'd2);
            sel3  <= (k_next == 3'd3);
            sel4  <= (k_next == 3'd4);
            sign  <= (n_next < 4'd8);
            frame <= (n_next == 4'd0);
        end
    end
endmodule

`default_nettype wire
