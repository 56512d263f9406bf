// Line sequencer of the video channel, on the 1.2 V core supply.
// A LINE pulse starts the 1 us reset: the shunt switches and the refresh close and the code is
// forced to mid-scale, then they open one by one in the order refresh, S_X, S_Y and, half a clock
// later, S1. From clock 20 after LINE a new CODE is loaded every six clocks until the next LINE.
// After RST_N the outputs hold the reset state until the first LINE.
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       line,
    input  logic [9:0] code,
    output logic [7:0] row,
    output logic [7:0] grp,
    output logic [3:0] fine,
    output logic       s_x,
    output logic       s_y,
    output logic       s1,
    output logic       refresh
);

    localparam logic [9:0] MID_CODE = 10'd512;
    localparam int REFRESH_END = 17;
    localparam int SX_END = 18;
    localparam int SY_END = 19;
    localparam int FIRST_COLUMN = 20;
    localparam int COLUMN_CLOCKS = 6;

    logic       waiting;
    logic       resetting;
    logic [4:0] count;
    logic [2:0] slot;
    logic       s1_late;

    function automatic logic [7:0] one_hot(input logic [2:0] index);
        return 8'b1 << index;
    endfunction

    // reset window and column slots
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            waiting   <= 1'b1;
            resetting <= 1'b1;
            count     <= '0;
            slot      <= '0;
            refresh   <= 1'b1;
            s_x       <= 1'b1;
            s_y       <= 1'b1;
            row       <= one_hot(MID_CODE[6:4]);
            grp       <= one_hot(MID_CODE[9:7]);
            fine      <= MID_CODE[3:0];
        end else if (line) begin
            waiting   <= 1'b0;
            resetting <= 1'b1;
            count     <= '0;
            slot      <= '0;
            refresh   <= 1'b1;
            s_x       <= 1'b1;
            s_y       <= 1'b1;
            row       <= one_hot(MID_CODE[6:4]);
            grp       <= one_hot(MID_CODE[9:7]);
            fine      <= MID_CODE[3:0];
        end else if (resetting) begin
            if (!waiting) begin
                count <= count + 5'd1;
                if (count == 5'(REFRESH_END - 1)) refresh <= 1'b0;
                if (count == 5'(SX_END - 1)) s_x <= 1'b0;
                if (count == 5'(SY_END - 1)) s_y <= 1'b0;
                if (count == 5'(FIRST_COLUMN - 1)) begin
                    resetting <= 1'b0;
                    slot      <= '0;
                    row       <= one_hot(code[6:4]);
                    grp       <= one_hot(code[9:7]);
                    fine      <= code[3:0];
                end
            end
        end else if (slot == 3'(COLUMN_CLOCKS - 1)) begin
            slot <= '0;
            row  <= one_hot(code[6:4]);
            grp  <= one_hot(code[9:7]);
            fine <= code[3:0];
        end else begin
            slot <= slot + 3'd1;
        end
    end

    // S1 opens on the falling edge after S_Y
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) s1_late <= 1'b1;
        else s1_late <= s_y;
    end

    assign s1 = s_y | s1_late;

endmodule
