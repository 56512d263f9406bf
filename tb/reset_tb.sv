// Reset test of the line sequencer: no output may be unknown once RST_N has been asserted
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 50.0;
    // longer than the 20-clock reset, so a sequencer that starts a line by itself after RST_N shows
    localparam int QUIET_CLOCKS = 25;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       line = 1'b0;
    logic [9:0] code = 'x;
    logic [7:0] row, grp;
    logic [3:0] fine;
    logic       s_x, s_y, s1, refresh;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Checks
    // Every port is read 2 ns after each edge of the clock and 1 ns before the next one, from the
    // first assertion of RST_N. A port with any bit at x or z counts once per read.
    logic armed = 1'b0;
    int unknown = 0;
    int reads = 0;

    task automatic read_port(input string name, input logic [7:0] value);
        reads++;
        if ($isunknown(value)) begin
            unknown++;
            if (unknown <= 20) $display("unknown at %t: %s = %b", $realtime, name, value);
        end
    endtask

    task automatic read_outputs();
        if (!armed) return;
        read_port("refresh", 8'(refresh));
        read_port("s_x", 8'(s_x));
        read_port("s_y", 8'(s_y));
        read_port("s1", 8'(s1));
        read_port("row", row);
        read_port("grp", grp);
        read_port("fine", 8'(fine));
    endtask

    always @(clk) begin
        #2 read_outputs();
        #(PERIOD / 2 - 3) read_outputs();
    end

    always @(negedge rst_n) begin
        armed = 1'b1;
        #1 read_outputs();
    end

    // Stimulus
    // CODE is unknown except in the clock before each load edge, so any use of CODE outside a
    // load shows up as an unknown output.
    int age = -1;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) age = -1;
        else if (line) age = 0;
        else if (age >= 0) age = age + 1;
    end

    task automatic next_clock();
        @(posedge clk);
        #20;
        if (age >= 19 && (age + 1 - 20) % 6 == 0 && !line) code = 10'($urandom_range(1023));
        else code = 'x;
    endtask

    task automatic clocks(input int count);
        repeat (count) next_clock();
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up with every register unknown, then RST_N
        clocks(3);
        rst_n = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        clocks(QUIET_CLOCKS);

        // a line of 10 columns, LINE in a column and RST_N in a column
        line = 1'b1;
        clocks(1);
        line = 1'b0;
        clocks(20 + 6 * 10 + 3);
        line = 1'b1;
        clocks(1);
        line = 1'b0;
        clocks(20 + 6 * 3 + 2);
        rst_n = 1'b0;
        clocks(1);
        rst_n = 1'b1;
        clocks(QUIET_CLOCKS);

        // RST_N in the reset, then one more line
        line = 1'b1;
        clocks(1);
        line = 1'b0;
        clocks(18);
        rst_n = 1'b0;
        clocks(1);
        rst_n = 1'b1;
        clocks(QUIET_CLOCKS);
        line = 1'b1;
        clocks(1);
        line = 1'b0;
        clocks(20 + 6 * 20);

        if (reads == 0) $fatal(1, "no output was read");
        $display("reset_tb: %0d reads", reads);
        $display("logic.unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
