`timescale 1ns/1ps

module ber_tb #(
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
