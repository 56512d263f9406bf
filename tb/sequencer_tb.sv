// Self-checking testbench of the line sequencer against a behavioural model
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 50.0;
    localparam int MID_CODE = 512;
    localparam int LINE_CLOCKS = 1040;
    // A sequencer that leaves its wait state by itself after RST_N would start its reset
    // countdown and open the switches 17 clocks later, so LINE stays low longer than that.
    localparam int QUIET_CLOCKS = 25;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       line = 1'b0;
    logic [9:0] code = '0;
    logic [7:0] row, grp;
    logic [3:0] fine;
    logic       s_x, s_y, s1, refresh;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Reference model
    // The model counts rising edges since the edge that sampled LINE (age 0) and holds the code
    // that the bottom plates see. An age of -1 is the wait for the first LINE after RST_N.
    int         age = -1;
    int         held_code = MID_CODE;
    logic       past_fall = 1'b0;

    function automatic logic load_edge(input int edge_age);
        return edge_age >= 20 && (edge_age - 20) % 6 == 0;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        past_fall = 1'b0;
        if (!rst_n) begin
            age = -1;
            held_code = MID_CODE;
        end else if (line) begin
            age = 0;
            held_code = MID_CODE;
        end else if (age >= 0) begin
            age = age + 1;
            if (load_edge(age)) held_code = code;
        end
    end

    always @(negedge clk) past_fall = 1'b1;

    function automatic logic [7:0] expected_row();
        return 8'd1 << ((held_code / 16) % 8);
    endfunction

    function automatic logic [7:0] expected_grp();
        return 8'd1 << (held_code / 128);
    endfunction

    function automatic logic expected_closed(input int opens_at);
        return age < 0 || age < opens_at;
    endfunction

    // S1 opens on the falling edge in clock 19, half a clock after S_Y
    function automatic logic expected_s1();
        return age < 0 || age < 19 || (age == 19 && !past_fall);
    endfunction

    // Checks
    int failures = 0;
    int checks = 0;

    task automatic compare(input string name, input logic [7:0] actual, input logic [7:0] expected);
        string phase;
        checks++;
        if (actual !== expected) begin
            failures++;
            if (past_fall) phase = "after the falling edge";
            else phase = "after the rising edge";
            if (failures <= 20)
                $display("mismatch at %t, age %0d %s: %s = %b, expected %b", $realtime, age, phase,
                         name, actual, expected);
        end
    endtask

    task automatic check_outputs();
        compare("refresh", 8'(refresh), 8'(expected_closed(17)));
        compare("s_x", 8'(s_x), 8'(expected_closed(18)));
        compare("s_y", 8'(s_y), 8'(expected_closed(19)));
        compare("s1", 8'(s1), 8'(expected_s1()));
        compare("row", row, expected_row());
        compare("grp", grp, expected_grp());
        compare("fine", 8'(fine), 8'(held_code % 16));
    endtask

    // every output just before and just after each edge of the clock
    always @(clk) begin
        #2 check_outputs();
        #(PERIOD / 2 - 3) check_outputs();
    end

    // Stimulus
    // Inputs move 20 ns after the rising edge. CODE takes a new value every clock, so a load at the
    // wrong edge picks up the wrong code. The directed codes go to the load edges in order.
    int directed[$] = '{0, 511, 512, 1023, 1, 1022, 15, 16, 127, 128, 895, 896};
    int line_count = 0;

    task automatic next_clock();
        @(posedge clk);
        #20;
        if (age >= 0 && !line && load_edge(age + 1) && directed.size() > 0) code = 10'(directed.pop_front());
        else code = 10'($urandom_range(1023));
    endtask

    task automatic clocks(input int count);
        repeat (count) next_clock();
    endtask

    task automatic pulse_line(input int width);
        line = 1'b1;
        clocks(width);
        line = 1'b0;
        line_count++;
    endtask

    task automatic run_to_age(input int target);
        if (age < 0 || age >= target) $fatal(1, "age %0d is already past %0d", age, target);
        while (age != target - 1) next_clock();
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // wait state through and after RST_N
        clocks(3);
        rst_n = 1'b1;
        clocks(QUIET_CLOCKS);

        // 16 columns with the directed codes, then LINE in the middle of a column
        pulse_line(1);
        run_to_age(20 + 6 * 16 + 2);
        pulse_line(1);

        // LINE on a load edge, during the reset and just after S_Y opens
        run_to_age(20 + 6 * 4);
        pulse_line(1);
        run_to_age(10);
        pulse_line(1);
        run_to_age(19);
        pulse_line(1);
        clocks(40);

        // two LINEs in a row
        pulse_line(2);

        // RST_N asserted in a column, then in the reset
        run_to_age(20 + 6 * 2 + 4);
        rst_n = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        clocks(QUIET_CLOCKS);
        pulse_line(1);
        run_to_age(18);
        rst_n = 1'b0;
        clocks(1);
        rst_n = 1'b1;
        clocks(QUIET_CLOCKS);

        // RST_N held while LINE is high
        line = 1'b1;
        rst_n = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        clocks(1);
        line = 1'b0;
        clocks(30);

        // two whole 52 us lines
        repeat (2) begin
            pulse_line(1);
            clocks(LINE_CLOCKS - 1);
        end
        clocks(10);

        if (directed.size() != 0) $fatal(1, "%0d directed codes were never loaded", directed.size());
        $display("sequencer_tb: %0d checks over %0d lines", checks, line_count);
        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
