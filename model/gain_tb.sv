`timescale 1ns/1ps

module gain_tb #(
`include "rx_model_parameters.svh"
) ();

    real rxp = 0.0;
    real rxn = 0.0;
    logic clk = 1'b0;
    logic en;
    logic mode = 1'b1;
    wire dout, ready;

    rx_model #(
`include "rx_model_overrides.svh"
    ) dut (.RXP(rxp), .RXN(rxn), .CLK(clk), .EN(en), .MODE(mode), .DOUT(dout), .READY(ready));

    real period, first_rise, plus_v, minus_v, gain_db;
    integer mode_arg;

    initial begin
        if (!$value$plusargs("mode=%d", mode_arg))
            mode_arg = 1;
        mode = mode_arg != 0;
        period = mode ? 31.25 : 250.0;
        first_rise = $ceil(400.0 / period) * period;

        fork
            // clock rising at every multiple of the period
            begin
                #(period / 2.0);
                forever #(period / 2.0) clk = ~clk;
            end

            // EN falls from unknown first, because the control logic resets on its edge
            begin
                #0.1 en = 1'b0;
                #5.15 en = 1'b1;
            end

            // alternate bits from the first rise, each a quarter period ahead of its rise
            begin
                #(first_rise - period / 4.0);
                forever begin
                    rxp = rxp > 0.0 ? -0.25e-3 : 0.25e-3;
                    rxn = -rxp;
                    #(period);
                end
            end

            // bit 4 is +, bit 5 is -, each read after the end of its S2 window
            begin
                #(first_rise + 5.0 * period + 0.1);
                plus_v = dut.s2_diff;
                #(period);
                minus_v = dut.s2_diff;
                gain_db = plus_v > minus_v ? 20.0 * $log10((plus_v - minus_v) / 1e-3) : -99.0;
                $display("gain_db = %.6g", gain_db);
                $display("cm_v = %.6g", dut.s2_cm);
                $display("plus_v = %.6g", plus_v);
                $display("minus_v = %.6g", minus_v);
                $finish(0);
            end
        join
    end

endmodule
