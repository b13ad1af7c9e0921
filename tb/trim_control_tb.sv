// ----------------------------------------------------------------------
// trim_control_tb.sv  self-checking testbench of trim_control
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_control_tb;

    localparam real HALF_PERIOD_NS = 10.0;
    localparam real SETTLE_NS      = 0.1;
    localparam real EDGE_OFFSET_NS = 3.1;
    localparam real STEP_OFFSET_NS = 13.7;
    localparam real EDGE_MARGIN_NS = 0.5;
    localparam int  STEP_EDGES     = 4;
    localparam int  MAX_LINES      = 100000;

    logic        clk      = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n;
    logic [3:0]  trim;
    logic [15:0] sel;
    logic [15:0] model_sel;

    trim_control dut (
        .clk   (clk),
        .rst_n (rst_n),
        .trim  (trim),
        .sel   (sel)
    );

    trim_control_model model (
        .clk   (clk),
        .rst_n (rst_n),
        .trim  (trim),
        .sel   (model_sel)
    );

    // ----------------------------------------------------------------------
    // Clock
    // ----------------------------------------------------------------------
    // 50 MHz while clock_on is set. A stop cancels the next rising edge,
    // so the clock always stops low and never gives a short pulse.
    real last_rise = -1.0e9;
    real next_rise = -1.0e9;

    always begin
        wait (clock_on);
        next_rise = $realtime + HALF_PERIOD_NS;
        #(HALF_PERIOD_NS);
        if (clock_on) begin
            clk       = 1'b1;
            last_rise = $realtime;
            #(HALF_PERIOD_NS) clk = 1'b0;
        end
    end

    // ----------------------------------------------------------------------
    // Checks
    // ----------------------------------------------------------------------
    int          failures  = 0;
    int          checks    = 0;
    int          cases     = 0;
    int          changes   = 0;
    string       case_name = "none";
    logic [15:0] forbidden = '0;

    function automatic bit one_hot(input logic [15:0] value);
        return !$isunknown(value) && value != 0 && (value & (value - 1)) == 0;
    endfunction

    task automatic fail(input string check, input string expected, input logic [15:0] got);
        failures++;
        $display("FAIL %.3f ns case %s check %s expected %s got %b",
                 $realtime, case_name, check, expected, got);
    endtask

    task automatic check_one_hot(input string check);
        checks++;
        if (!one_hot(sel))
            fail(check, "one-hot", sel);
    endtask

    task automatic check_sel(input string check, input logic [15:0] expected);
        checks++;
        if (sel !== expected)
            fail(check, $sformatf("%b", expected), sel);
    endtask

    task automatic check_model(input string check);
        check_one_hot(check);
        check_sel(check, model_sel);
    endtask

    // every change of the tap select
    always @(sel) begin
        changes++;
        check_one_hot("one-hot");
        checks++;
        if (one_hot(sel) && (sel & forbidden) != '0)
            fail("forbidden", $sformatf("not-%b", forbidden), sel);
    end

    always @(posedge clk) begin
        #(SETTLE_NS);
        check_model("edge");
    end

    always @(rst_n) begin
        #(SETTLE_NS);
        check_model("reset");
    end

    // ----------------------------------------------------------------------
    // Case list
    // ----------------------------------------------------------------------
    string path;
    int    line_number = 0;
    string words [$];

    function automatic void bad_line(input string text);
        $fatal(1, "%s:%0d: %s", path, line_number, text);
    endfunction

    // words of a line up to a '#'; Icarus takes no "\r" escape
    task automatic split(input string line);
        int  start;
        bit  comment;
        byte character;
        words.delete();
        start   = -1;
        comment = 1'b0;
        for (int index = 0; index <= line.len() && !comment; index++) begin
            character = (index < line.len()) ? line[index] : "#";
            comment   = character == "#";
            if (comment || character == " " || character == 8'h09 || character == 8'h0a
                    || character == 8'h0d) begin
                if (start >= 0)
                    words.push_back(line.substr(start, index - 1));
                start = -1;
            end else if (start < 0) begin
                start = index;
            end
        end
    endtask

    function automatic int number(input string word, input int low, input int high);
        int value;
        if (word.len() == 0 || word.len() > 9)
            bad_line($sformatf("'%s' is no number", word));
        for (int index = 0; index < word.len(); index++)
            if (word[index] < "0" || word[index] > "9")
                bad_line($sformatf("'%s' is no number", word));
        void'($sscanf(word, "%d", value));
        if (value < low || value > high)
            bad_line($sformatf("%0d is out of %0d to %0d", value, low, high));
        return value;
    endfunction

    function automatic real duration(input string word);
        real   value;
        string rest;
        if ($sscanf(word, "%f%s", value, rest) != 1 || value <= 0.0)
            bad_line($sformatf("'%s' is no time", word));
        return value;
    endfunction

    function automatic void arguments(input string command, input int count);
        if (words.size() != count + 1)
            bad_line($sformatf("%s takes %0d argument%s", command, count, count == 1 ? "" : "s"));
    endfunction

    // Inputs never change within 0.5 ns of a rising edge, so the order of
    // a change and an edge in one time step never decides a result.
    function automatic void check_margin;
        if ($realtime - last_rise < EDGE_MARGIN_NS
                || (clock_on && next_rise >= $realtime && next_rise - $realtime < EDGE_MARGIN_NS))
            bad_line("input change at a clock edge");
    endfunction

    function automatic void need_clock;
        if (!clock_on)
            bad_line("clock is stopped");
    endfunction

    task automatic hold(input real time_ns);
        int          start_changes;
        logic [15:0] start_sel;
        start_changes = changes;
        start_sel     = sel;
        #(time_ns);
        checks++;
        if (changes != start_changes || sel !== start_sel)
            fail("hold", $sformatf("%b", start_sel), sel);
    endtask

    task automatic step(input int code);
        logic [15:0] start_sel;
        start_sel = sel;
        check_margin();
        trim = code[3:0];
        repeat (STEP_EDGES - 1) begin
            @(posedge clk);
            #(SETTLE_NS);
            check_sel("step-hold", start_sel);
        end
        @(posedge clk);
        #(SETTLE_NS);
        check_sel("step", 16'b1 << code);
        #(STEP_OFFSET_NS - SETTLE_NS);
    endtask

    task automatic run_line(input string line);
        string command;
        int    codes [$];
        split(line);
        if (words.size() == 0)
            return;
        command = words[0];

        if (command == "case") begin
            arguments(command, 1);
            case_name = words[1];
            forbidden = '0;
            cases++;
        end else if (command == "reset") begin
            arguments(command, 1);
            check_margin();
            rst_n = number(words[1], 0, 1);
        end else if (command == "trim") begin
            arguments(command, 1);
            check_margin();
            trim = number(words[1], 0, 15);
        end else if (command == "pin") begin
            arguments(command, 2);
            check_margin();
            trim[number(words[1], 0, 3)] = number(words[2], 0, 1);
        end else if (command == "clock") begin
            arguments(command, 1);
            if (words[1] == "on") begin
                check_margin();
                clock_on = 1'b1;
            end else if (words[1] == "off") begin
                clock_on = 1'b0;
            end else begin
                bad_line("clock is on or off");
            end
        end else if (command == "wait") begin
            arguments(command, 1);
            #(duration(words[1]));
        end else if (command == "edges") begin
            arguments(command, 1);
            need_clock();
            repeat (number(words[1], 1, 100000)) @(posedge clk);
            #(EDGE_OFFSET_NS);
        end else if (command == "expect") begin
            arguments(command, 1);
            #(SETTLE_NS);
            check_sel("expect", 16'b1 << number(words[1], 0, 15));
        end else if (command == "hold") begin
            arguments(command, 1);
            hold(duration(words[1]));
        end else if (command == "stop") begin
            arguments(command, 1);
            need_clock();
            clock_on = 1'b0;
            hold(duration(words[1]));
            check_margin();
            clock_on = 1'b1;
        end else if (command == "forbid") begin
            arguments(command, 1);
            forbidden[number(words[1], 0, 15)] = 1'b1;
        end else if (command == "steps") begin
            if (words.size() < 2)
                bad_line("steps takes one code or more");
            need_clock();
            for (int index = 1; index < words.size(); index++)
                codes.push_back(number(words[index], 0, 15));
            foreach (codes[index])
                step(codes[index]);
        end else begin
            bad_line($sformatf("unknown command '%s'", command));
        end
    endtask

    initial begin
        string line;
        int    file;
        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "no case list, give +cases=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: cannot open", path);
        while ($fgets(line, file)) begin
            line_number++;
            if (line_number > MAX_LINES)
                bad_line("case list too long");
            run_line(line);
        end
        $fclose(file);

        #(SETTLE_NS);
        $display("summary failures = %0d checks = %0d cases = %0d", failures, checks, cases);
        $finish(0);
    end

endmodule
