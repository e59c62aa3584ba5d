`timescale 1ns/1ps

module gain_tb #(
    parameter real VDD       = 1.2,
    parameter real TD        = 1.5e-9,
    parameter real FHP       = 6.6e3,
    parameter real KIN       = 0.96,
    parameter real GM1_FAST  = 157e-6,
    parameter real GM1_SLOW  = 42.2e-6,
    parameter real GM2_FAST  = 157e-6,
    parameter real GM2_SLOW  = 42.2e-6,
    parameter real C1_FAST   = 420e-15,
    parameter real C1_SLOW   = 666e-15,
    parameter real C2_FAST   = 190e-15,
    parameter real C2_SLOW   = 436e-15,
    parameter real I1_FAST   = 4.03e-6,
    parameter real I1_SLOW   = 1.02e-6,
    parameter real I2_FAST   = 4.03e-6,
    parameter real I2_SLOW   = 1.02e-6,
    parameter real TAU1_FAST = 0.2e-9,
    parameter real TAU1_SLOW = 0.2e-9,
    parameter real TAU2_FAST = 0.2e-9,
    parameter real TAU2_SLOW = 0.2e-9,
    parameter real VSAT1     = 0.3,
    parameter real VSAT2     = 0.3,
    parameter real KC        = 0.91,
    parameter real VOS_SA    = 0.0,
    parameter real VOS_IN    = 0.0,
    parameter real VN_IN     = 0.0,     // noiseless, as the transistor gain bench
    parameter real TBIAS     = 30e-9,
    parameter integer SEED   = 1
) ();

    real rxp = 0.0;
    real rxn = 0.0;
    logic clk = 1'b0;
    logic en;
    logic mode = 1'b1;
    wire dout, ready;

    rx_model #(
        .VDD(VDD), .TD(TD), .FHP(FHP), .KIN(KIN), .GM1_FAST(GM1_FAST), .GM1_SLOW(GM1_SLOW),
        .GM2_FAST(GM2_FAST), .GM2_SLOW(GM2_SLOW), .C1_FAST(C1_FAST), .C1_SLOW(C1_SLOW),
        .C2_FAST(C2_FAST), .C2_SLOW(C2_SLOW), .I1_FAST(I1_FAST), .I1_SLOW(I1_SLOW),
        .I2_FAST(I2_FAST), .I2_SLOW(I2_SLOW), .TAU1_FAST(TAU1_FAST), .TAU1_SLOW(TAU1_SLOW),
        .TAU2_FAST(TAU2_FAST), .TAU2_SLOW(TAU2_SLOW), .VSAT1(VSAT1), .VSAT2(VSAT2), .KC(KC),
        .VOS_SA(VOS_SA), .VOS_IN(VOS_IN), .VN_IN(VN_IN), .TBIAS(TBIAS), .SEED(SEED)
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
