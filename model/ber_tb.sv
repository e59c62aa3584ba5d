`timescale 1ns/1ps

module ber_tb #(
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
    parameter real VN_IN     = 200e-6,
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

    real period, amplitude;
    integer mode_arg, bits, counted, errors, rises;
    logic [30:0] prbs = '1;
    logic [1:0] sent = '0;

    initial begin
        if (!$value$plusargs("bits=%d", bits))
            bits = 1000000;
        if (!$value$plusargs("amp=%f", amplitude))
            amplitude = 10e-3;
        if (!$value$plusargs("mode=%d", mode_arg))
            mode_arg = 1;
        if (bits < 1 || !(amplitude > 0.0))
            $fatal(1, "ber_tb: +bits must be at least 1 and +amp positive");
        mode = mode_arg != 0;
        period = mode ? 31.25 : 250.0;
        counted = 0;
        errors = 0;
        rises = 0;

        fork
            begin
                #(period / 2.0);
                forever #(period / 2.0) clk = ~clk;
            end

            // EN falls from unknown first, because the control logic resets on its edge
            begin
                #0.1 en = 1'b0;
                #(2.3 * period - 0.1) en = 1'b1;
            end

            // PRBS31, each bit a quarter period ahead of its rise
            begin
                #(0.75 * period);
                forever begin
                    prbs = {prbs[29:0], prbs[30] ^ prbs[27]};
                    rxp = prbs[0] ? amplitude / 2.0 : -amplitude / 2.0;
                    rxn = -rxp;
                    #(period);
                end
            end

            // each decision is read at the rise after it reaches DOUT, two bits late
            forever begin
                @(posedge clk);
                rises++;
                if (ready === 1'b1) begin
                    counted++;
                    if (dout !== sent[1])
                        errors++;
                    if (counted == bits) begin
                        $display("bits = %0d", counted);
                        $display("errors = %0d", errors);
                        $display("ber = %.6g", real'(errors) / real'(counted));
                        $finish(0);
                    end
                end else if (counted > 0 || rises > 40)
                    $fatal(1, "ber_tb: READY low after %0d rises and %0d decisions", rises,
                           counted);
                sent = {sent[0], prbs[0]};
            end
        join
    end

endmodule
