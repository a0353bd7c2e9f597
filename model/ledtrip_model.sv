`timescale 1ns/1fs

module ledtrip_model #(
    // tap ratios k_c, exact by default
    parameter real K0 = 0.3 / 1.000,
    parameter real K1 = 0.3 / (1.000 + 1 * 0.15 / 7),
    parameter real K2 = 0.3 / (1.000 + 2 * 0.15 / 7),
    parameter real K3 = 0.3 / (1.000 + 3 * 0.15 / 7),
    parameter real K4 = 0.3 / (1.000 + 4 * 0.15 / 7),
    parameter real K5 = 0.3 / (1.000 + 5 * 0.15 / 7),
    parameter real K6 = 0.3 / (1.000 + 6 * 0.15 / 7),
    parameter real K7 = 0.3 / (1.000 + 7 * 0.15 / 7),

    // latch, at the latch inputs (V, s)
    parameter real V_OS  = 0.0,
    parameter real H     = 0.0,
    parameter real G     = 2.5,
    parameter real T_0   = 0.5e-9,
    parameter real TAU   = 0.15e-9,
    parameter real T_CAP = 0.2e-9
) (
    input  real        vdd,
    input  real        vss,
    input  real        vref,
    input  logic       clk,
    input  logic [7:0] en,
    output logic       flag
);

    real ratio[8] = '{K0, K1, K2, K3, K4, K5, K6, K7};

    int unsigned decisions = 0;
    real tap;
    real v_id;
    real t_dec;

    // tap of the one selected gate, nan otherwise
    function automatic real selected_tap(input logic [7:0] enable, input real rail, input real ground);
        int hits = 0;
        real value = 0.0 / 0.0;
        for (int c = 0; c < 8; c++) begin
            if (enable[c] === 1'b1) begin
                hits++;
                value = ground + ratio[c] * (rail - ground);
            end else if (enable[c] !== 1'b0) begin
                hits = 2;
            end
        end
        return (hits == 1) ? value : 0.0 / 0.0;
    endfunction

    // The capture latch holds while the latch resets, so a decision that is not complete when clk rises
    // is lost and flag keeps its last value.
    task automatic settle(input int unsigned decision, input logic value, input real delay);
        #(delay * 1e9);
        if (decision == decisions && clk === 1'b0)
            flag = value;
    endtask

    always @(negedge clk) begin
        decisions++;
        tap = selected_tap(en, vdd, vss);

        // hysteresis against the last decision
        v_id = vref - tap - V_OS + ((flag === 1'b1) ? H / 2 : -H / 2);

        if (tap != tap) begin
            flag = 1'bx;
        end else if (v_id != 0.0) begin
            t_dec = T_0 + T_CAP;
            if (2 * G * (v_id > 0 ? v_id : -v_id) < vdd - vss)
                t_dec += TAU * $ln((vdd - vss) / (2 * G * (v_id > 0 ? v_id : -v_id)));
            fork
                settle(decisions, v_id > 0, t_dec);
            join_none
        end
    end

endmodule
