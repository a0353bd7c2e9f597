module ledtrip_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [2:0] sel,
    input  logic       flag,
    output logic [7:0] en,
    output logic [2:0] code,
    output logic       done,
    output logic       hit
);

    logic       gclk;
    logic       clear_n;
    logic       armed;
    logic [1:0] dwell;

    // tap select, never behind a flop
    always_comb begin
        en = '0;
        en[test_en ? code : sel] = 1'b1;
    end

    // clock gate, the only load on the free clock
    sg13g2_lgcp_1 clock_gate (
        .GCLK(gclk),
        .CLK (clk),
        .GATE(test_en)
    );

    // Leaving test mode clears the sequencer, so every entry starts at code 0.
    assign clear_n = rst_n & test_en;

    // The first gated edge after the clear may break recovery, so it only sets armed. Code 0 then dwells
    // one cycle longer, and its tap has settled for 3.5 cycles however test_en met the clock.
    always_ff @(posedge gclk or negedge clear_n) begin
        if (!clear_n) begin
            armed <= 1'b0;
            dwell <= '0;
            code  <= '0;
            done  <= 1'b0;
            hit   <= 1'b0;
        end else if (!armed) begin
            armed <= 1'b1;
        end else if (!done) begin
            dwell <= dwell + 2'd1;

            // flag sampled at the last edge of each dwell
            if (dwell == 2'd3) begin
                if (flag) begin
                    hit  <= 1'b1;
                    done <= 1'b1;
                end else if (code == 3'd7) begin
                    done <= 1'b1;
                end else begin
                    code <= code + 3'd1;
                end
            end
        end
    end

endmodule
