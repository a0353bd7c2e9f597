`timescale 1ns/1ps

module tb_ledtrip_logic;

    localparam real VREF = 0.3;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       test_en = 1'bx;
    logic [2:0] sel = 3'd0;
    logic       flag;
    logic [7:0] en;
    logic [2:0] code;
    logic       done;
    logic       hit;
    real        rail = 1.2;

    int failures = 0;
    int reset_unknowns = 0;
    int cases = 0;

    ledtrip_ctrl dut (
        .clk, .rst_n, .test_en, .sel, .flag,
        .en, .code, .done, .hit
    );

    // core with its ideal parameters: exact tap ratios, no offset
    ledtrip_model core (
        .vdd(rail), .vss(0.0), .vref(VREF),
        .clk, .en, .flag
    );

    always #10 clk = ~clk;

    initial begin
        #2ms;
        $display("bench stopped by its watchdog at %0t", $time);
        $finish;
    end

    function automatic real threshold(input int c);
        return 1.000 + c * 0.15 / 7;
    endfunction

    // first code whose threshold lies above the rail, 8 where none does
    function automatic int first_trip(input real level);
        for (int c = 0; c < 8; c++)
            if (level < threshold(c))
                return c;
        return 8;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t: %s (rail=%.4f test_en=%b sel=%0d en=%b code=%0d done=%b hit=%b flag=%b)",
                 $time, what, rail, test_en, sel, en, code, done, hit, flag);
    endtask

    task automatic count_unknowns;
        logic [12:0] outputs;
        outputs = {en, code, done, hit};
        for (int i = 0; i < 13; i++)
            if ($isunknown(outputs[i]))
                reset_unknowns++;
    endtask

    // rail levels
    real levels[$];

    initial begin
        levels.push_back(0.90);
        levels.push_back(0.99);
        for (int c = 0; c < 8; c++) begin
            levels.push_back(threshold(c) - 0.001);
            levels.push_back(threshold(c) + 0.001);
            if (c < 7)
                levels.push_back((threshold(c) + threshold(c + 1)) / 2);
        end
        levels.push_back(1.16);
        levels.push_back(1.32);
    end

    // normal mode
    task automatic expect_normal(input string where);
        if (en !== 8'd1 << sel)
            fail({where, ": en does not follow sel"});
        if (code !== 3'd0 || done !== 1'b0 || hit !== 1'b0)
            fail({where, ": test outputs not cleared outside test mode"});
    endtask

    task automatic check_decode(input real level);
        rail = level;
        for (int s = 0; s < 8; s++) begin
            cases++;
            sel = s[2:0];
            #0.1;
            expect_normal($sformatf("decode sel %0d", s));

            // two decisions on the new tap before the flag is read
            repeat (2) @(negedge clk);
            @(posedge clk);
            #0.1;
            expect_normal($sformatf("sel %0d after two decisions", s));
            if (flag !== (level < threshold(s)))
                fail($sformatf("flag wrong at sel %0d", s));
        end
    endtask

    // test mode
    task automatic enter(input real phase);
        @(negedge clk);
        #(phase);
        test_en = 1'b1;
        #0.1;
        if (code !== 3'd0 || done !== 1'b0 || hit !== 1'b0 || en !== 8'd1)
            fail("entry did not start at code 0");
    endtask

    task automatic leave;
        test_en = 1'b0;
        #0.1;
        expect_normal("exit");
    endtask

    // Counts rising clk edges until done. The first edge after entry only arms the sequencer, and
    // every code then dwells 4 edges, so the result for code k comes on edge 1 + 4 (k + 1).
    task automatic finish_run(input real level, input string what);
        int expected;
        int read_code;
        logic expected_hit;
        int edges = 0;

        expected = first_trip(level);
        expected_hit = (expected < 8);
        read_code = expected_hit ? expected : 7;

        while (done !== 1'b1 && edges < 40) begin
            @(posedge clk);
            edges++;
            #0.1;
            if (en !== 8'd1 << code)
                fail({what, ": en not on the stepped code"});
            if (flag !== 1'b0 && flag !== 1'b1)
                fail({what, ": flag unknown in the run"});
        end

        if (done !== 1'b1)
            fail({what, ": never done"});
        else if (code !== read_code[2:0] || hit !== expected_hit)
            fail($sformatf("%s: read code %0d hit %b, expected %0d hit %b",
                           what, code, hit, read_code, expected_hit));
        else if (edges != 1 + 4 * (read_code + 1))
            fail($sformatf("%s: done after %0d edges, expected %0d", what, edges, 1 + 4 * (read_code + 1)));

        // result holds, and the mux stays on it
        repeat (6) @(posedge clk);
        #0.1;
        if (done !== 1'b1 || code !== read_code[2:0] || hit !== expected_hit)
            fail({what, ": result did not hold"});
        if (en !== 8'd1 << read_code)
            fail({what, ": en not on the result"});
    endtask

    task automatic test_run(input real level, input real phase, input string what);
        cases++;
        rail = level;
        enter(phase);
        finish_run(level, what);
    endtask

    task automatic wait_code(input logic [2:0] value);
        for (int i = 0; i < 40 && code !== value; i++)
            @(posedge clk);
        #0.1;
        if (code !== value)
            fail($sformatf("code %0d never reached", value));
    endtask

    real phases[4] = '{2.0, 7.0, 12.0, 17.0};

    initial begin
        // reset from an unknown state, in test mode and normal mode
        #3;
        rst_n = 1'b0;
        test_en = 1'b1;
        #40;
        count_unknowns();
        test_en = 1'b0;
        #40;
        count_unknowns();
        #7;
        rst_n = 1'b1;

        // every sel against the rail
        foreach (levels[i])
            check_decode(levels[i]);

        // test mode across every code and between codes
        foreach (levels[i]) begin
            sel = 3'(7 - i % 8);
            test_run(levels[i], phases[i % 4], $sformatf("run at %.4f V", levels[i]));
            leave();
            repeat (2) @(posedge clk);
        end

        // re-entry, same rail, then a lower and a higher code
        sel = 3'd2;
        test_run(threshold(3) - 0.005, 4.0, "first run");
        leave();
        #7;
        test_run(threshold(3) - 0.005, 13.0, "re-entry, same rail");
        leave();
        test_run(threshold(1) - 0.005, 5.0, "re-entry, lower code");
        leave();
        test_run(threshold(6) - 0.005, 9.0, "re-entry, higher code");
        leave();

        // exit in the middle of a run, at code 2
        cases++;
        rail = threshold(5) - 0.005;
        sel = 3'd6;
        enter(3.0);
        wait_code(3'd2);
        repeat (2) @(posedge clk);
        #3;
        leave();
        repeat (3) @(posedge clk);
        #0.1;
        expect_normal("after a mid-sequence exit");
        test_run(rail, 6.0, "run after a mid-sequence exit");
        leave();

        // reset in the middle of a run, at code 3
        cases++;
        rail = threshold(6) - 0.005;
        enter(1.0);
        wait_code(3'd3);
        #13;
        rst_n = 1'b0;
        #0.1;
        if (code !== 3'd0 || done !== 1'b0 || hit !== 1'b0 || en !== 8'd1)
            fail("reset in test mode did not clear");
        repeat (3) @(posedge clk);
        #0.1;
        if (code !== 3'd0 || done !== 1'b0 || hit !== 1'b0 || en !== 8'd1)
            fail("sequencer ran in reset");
        #4;
        rst_n = 1'b1;
        finish_run(rail, "run after a reset");
        leave();

        $display("cases = %0d", cases);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        $display("bench finished");
        $finish;
    end

endmodule
