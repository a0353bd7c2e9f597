`timescale 1ns/10ps

module tb_ledtrip_ctrl;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test_en = 1'b1;
    logic [2:0] sel = 3'd5;
    logic       flag = 1'b0;
    logic [7:0] en;
    logic [2:0] code;
    logic       done;
    logic       hit;

    int failures = 0;
    int reset_unknowns = 0;
    int cases = 0;

    ledtrip_ctrl dut (
        .clk, .rst_n, .test_en, .sel, .flag,
        .en, .code, .done, .hit
    );

    always #10 clk = ~clk;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t ns: %s (test_en=%b sel=%0d en=%b code=%0d done=%b hit=%b)",
                 $time, what, test_en, sel, en, code, done, hit);
    endtask

    function automatic int onehot_index(input logic [7:0] value);
        if ($isunknown(value) || $countones(value) != 1)
            return -1;
        for (int i = 0; i < 8; i++)
            if (value[i])
                return i;
        return -1;
    endfunction

    // Flag model of the analog core. Every code from trip up sees the rail below its threshold (trip = 8
    // trips none). The first three decisions after a tap change are inverted to stand in for an unsettled
    // tap, so only a sample at the last edge of the dwell reads the right value.
    int trip = 8;
    int last_index = -2;
    int decisions = 0;

    always @(negedge clk) begin
        int index;
        logic decision;

        index = onehot_index(en);
        if (index < 0 && rst_n)
            fail("en not one-hot at a decision");
        if (index != last_index)
            decisions = 0;
        last_index = index;
        decisions++;

        decision = (index >= trip);
        if (decisions < 4)
            decision = ~decision;
        flag <= #3 decision;
    end

    // gated clock must stay still outside test mode
    int stray_edges = 0;
    always @(posedge dut.gclk)
        if (!test_en)
            stray_edges++;

    // code dwell times
    realtime code_changed;
    always @(code) begin
        if (test_en && rst_n && code != 3'd0) begin
            if (code == 3'd1) begin
                if ($realtime - code_changed <= 80.0 || $realtime - code_changed > 100.0) begin
                    fail($sformatf("code 0 dwelt %0.1f ns", $realtime - code_changed));
                end
            end else if ($realtime - code_changed != 80.0) begin
                fail($sformatf("code %0d dwelt %0.1f ns", code - 1, $realtime - code_changed));
            end
        end
        code_changed = $realtime;
    end

    always @(posedge test_en)
        code_changed = $realtime;

    task automatic count_unknowns;
        logic [12:0] outputs;
        outputs = {en, code, done, hit};
        for (int i = 0; i < 13; i++)
            if ($isunknown(outputs[i]))
                reset_unknowns++;
    endtask

    task automatic expect_normal(input string where);
        if (en !== 8'd1 << sel)
            fail({where, ": en does not follow sel"});
        if (code !== 3'd0 || done !== 1'b0 || hit !== 1'b0)
            fail({where, ": outputs not 0 outside test mode"});
    endtask

    task automatic enter(input real phase);
        @(posedge clk);
        #(phase);
        test_en = 1'b1;
        #0.1;
        if (code !== 3'd0 || done !== 1'b0 || hit !== 1'b0)
            fail("entry did not start at code 0");
        if (en !== 8'd1)
            fail("en not on code 0 at entry");
    endtask

    task automatic leave;
        test_en = 1'b0;
        #0.1;
        expect_normal("exit");
    endtask

    task automatic run_case(input int trip_code, input real phase);
        int expected_code;
        logic expected_hit;

        cases++;
        trip = trip_code;
        expected_hit = (trip_code <= 7);
        expected_code = expected_hit ? trip_code : 7;
        enter(phase);

        fork : wait_done
            wait (done === 1'b1);
            #(50 * 20);
        join_any
        disable wait_done;

        if (done !== 1'b1)
            fail($sformatf("trip %0d: never done", trip_code));
        else if (code !== expected_code[2:0] || hit !== expected_hit)
            fail($sformatf("trip %0d: read code %0d hit %b", trip_code, code, hit));

        // result must hold
        repeat (8) @(posedge clk);
        #1;
        if (done !== 1'b1 || code !== expected_code[2:0] || hit !== expected_hit)
            fail($sformatf("trip %0d: result did not hold", trip_code));
        if (en !== 8'd1 << expected_code)
            fail($sformatf("trip %0d: en not on the result", trip_code));
    endtask

    real phases [6] = '{0.5, 5.0, 9.5, 10.5, 15.0, 19.5};

    initial begin
        // reset from an unknown state, in test mode and normal mode
        #2;
        rst_n = 1'b0;
        #43;
        count_unknowns();
        test_en = 1'b0;
        #45;
        count_unknowns();
        test_en = 1'b1;
        #40;
        if (en !== 8'd1 || code !== 3'd0 || done !== 1'b0 || hit !== 1'b0)
            fail("outputs not cleared in reset");
        test_en = 1'b0;
        #15;
        rst_n = 1'b1;
        #20;

        // normal-mode decode
        cases++;
        for (int s = 0; s < 8; s++) begin
            sel = s[2:0];
            #1;
            expect_normal($sformatf("decode sel %0d", s));
            repeat (2) @(posedge clk);
            #1;
            expect_normal($sformatf("decode sel %0d, clocked", s));
        end

        // every trip code at several entry phases
        for (int t = 0; t <= 8; t++) begin
            sel = 3'(7 - (t % 8));
            run_case(t, phases[t % 6]);
            leave();
            repeat (2) @(posedge clk);
        end

        // re-entry after a run that ended at code 3
        sel = 3'd6;
        run_case(3, 2.0);
        leave();
        #7;
        run_case(3, 12.0);
        leave();
        run_case(6, 3.0);
        leave();

        // exit in the middle of a run, at code 2
        cases++;
        trip = 5;
        sel = 3'd4;
        enter(4.0);
        fork : wait_code_2
            wait (code === 3'd2);
            #(50 * 20);
        join_any
        disable wait_code_2;
        if (code !== 3'd2)
            fail("code 2 never reached");
        repeat (2) @(posedge clk);
        #2;
        leave();
        repeat (3) @(posedge clk);
        expect_normal("after mid-sequence exit");
        run_case(5, 8.0);
        leave();

        // sel moves in test mode
        cases++;
        trip = 4;
        enter(6.0);
        repeat (10) begin
            @(posedge clk);
            #4;
            sel = sel + 3'd3;
            #0.1;
            if (en !== 8'd1 << code)
                fail("en followed sel in test mode");
        end
        leave();

        // reset in the middle of a run
        cases++;
        trip = 6;
        enter(1.0);
        fork : wait_code_3
            wait (code === 3'd3);
            #(50 * 20);
        join_any
        disable wait_code_3;
        if (code !== 3'd3)
            fail("code 3 never reached");
        #33;
        rst_n = 1'b0;
        #0.1;
        if (code !== 3'd0 || done !== 1'b0 || hit !== 1'b0 || en !== 8'd1)
            fail("reset in test mode did not clear");
        #50;
        rst_n = 1'b1;
        code_changed = $realtime;
        fork : wait_reset_run
            wait (done === 1'b1);
            #(50 * 20);
        join_any
        disable wait_reset_run;
        if (done !== 1'b1 || code !== 3'd6 || hit !== 1'b1)
            fail("run after reset read wrong");
        leave();

        repeat (4) @(posedge clk);
        if (stray_edges != 0)
            fail($sformatf("%0d gated clock edges outside test mode", stray_edges));

        $display("cases = %0d", cases);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        $display("bench finished");
        $finish;
    end

endmodule
