`timescale 1ns/1ps

module logic_bench;

    localparam real FAST_PERIOD = 31.25;
    localparam real SLOW_PERIOD = 250.0;
    localparam real AMPLITUDE = 10e-3;
    localparam real CLOSE = 0.01;
    localparam integer FAST_WINDOWS = 24;
    localparam integer SLOW_WINDOWS = 3;

    real rxp = 0.0;
    real rxn = 0.0;
    logic clk = 1'b0;
    logic en;
    logic mode = 1'b1;
    wire dout, ready;

    rx_model dut (.RXP(rxp), .RXN(rxn), .CLK(clk), .EN(en), .MODE(mode), .DOUT(dout),
                  .READY(ready));

    integer failures = 0;
    integer checks = 0;
    integer decisions = 0;
    integer sessions = 0;

    task automatic fail(string message);
        failures++;
        $display("fail at %0.3f ns: %s", $realtime, message);
    endtask

    // clock, its period changed only while EN is low
    real period = FAST_PERIOD;

    initial forever #(period / 2.0) clk = ~clk;

    // PRBS7 at 10 mV peak differential, each bit placed a quarter period before its rise
    logic [6:0] prbs = '1;
    logic bit_now = 1'b0;
    logic bit_before = 1'b0;

    always @(posedge clk) begin
        bit_before = bit_now;
        bit_now = prbs[0];
        #(0.75 * period);
        prbs = {prbs[0] ^ prbs[1], prbs[6:1]};
        rxp = prbs[0] ? AMPLITUDE / 2.0 : -AMPLITUDE / 2.0;
        rxn = -rxp;
    end

    // expected state, from the bench's own record of EN and MODE
    logic started = 1'b0;
    logic mode_in_use = 1'b1;
    integer rises = 0;
    real last_fall = 0.0;

    function automatic logic ready_expected();
        return en === 1'b1 && rises >= (mode_in_use ? FAST_WINDOWS : SLOW_WINDOWS);
    endfunction

    always @(posedge clk)
        if (en === 1'b1)
            rises++;

    always @(negedge clk)
        last_fall = $realtime;

    task automatic check_known(string where);
        checks++;
        if ($isunknown(dout) || $isunknown(ready) || $isunknown(dut.mode_q))
            fail($sformatf("unknown output %s (dout %b, ready %b, mode_q %b)", where, dout, ready,
                           dut.mode_q));
    endtask

    task automatic check_off(string where);
        check_known(where);
        if (dout !== 1'b0 || ready !== 1'b0)
            fail($sformatf("dout %b, ready %b %s with EN low", dout, ready, where));
        if (dut.mode_q !== mode)
            fail($sformatf("mode_q %b does not follow MODE %b %s with EN low", dut.mode_q, mode,
                           where));
    endtask

    // checks an eighth of a period after each edge
    always @(negedge clk) begin
        #(period / 8.0);
        if (started && en === 1'b1) begin
            check_known("after a fall");
            if (ready !== ready_expected())
                fail($sformatf("ready %b after fall %0d, %s mode", ready, rises,
                               mode_in_use ? "fast" : "slow"));
            if (dut.mode_q !== mode_in_use)
                fail($sformatf("mode_q %b while EN is high in %s mode", dut.mode_q,
                               mode_in_use ? "fast" : "slow"));
            // the decision of the window that started 1.5 periods before this fall
            if (ready === 1'b1) begin
                decisions++;
                if (dout !== bit_before)
                    fail($sformatf("dout %b for bit %b", dout, bit_before));
            end
        end else if (started)
            check_off("after a fall");
    end

    always @(posedge clk) begin
        #(period / 8.0);
        if (started && en === 1'b1)
            check_known("after a rise");
        else if (started)
            check_off("after a rise");
    end

    // outputs move only at a clock fall or with EN
    always @(dout, ready)
        if (started && en === 1'b1 && $realtime != last_fall)
            fail($sformatf("dout %b, ready %b changed off a clock fall", dout, ready));
        else if (started && en === 1'b0 && (dout !== 1'b0 || ready !== 1'b0))
            fail($sformatf("dout %b, ready %b with EN low", dout, ready));

    // one EN session: MODE set while EN is low, EN raised at a phase after a rise, kept for
    // the count of the mode and a few decisions, then lowered
    task automatic session(logic session_mode, real phase, integer flip_at);
        integer windows;

        mode = session_mode;
        #(period);
        mode = ~session_mode;
        #(period);
        mode = session_mode;
        period = session_mode ? FAST_PERIOD : SLOW_PERIOD;
        repeat (4) @(posedge clk);

        #(phase * period);
        rises = 0;
        mode_in_use = mode;
        en = 1'b1;
        sessions++;
        windows = session_mode ? FAST_WINDOWS : SLOW_WINDOWS;
        for (integer rise = 1; rise <= windows + 8; rise++) begin
            @(posedge clk);
            if (rise == flip_at || rise == flip_at + 2 || rise == flip_at + 3)
                mode = ~mode;
        end

        #(0.3 * period);
        en = 1'b0;
        #(CLOSE);
        check_off("just after EN fell");
        repeat (3) @(posedge clk);
    endtask

    real phases[6] = '{0.25, 0.75, CLOSE, 1.0 - CLOSE, 0.5 - CLOSE, 0.5 + CLOSE};

    initial begin
        // EN falls from unknown, because the control logic resets on its edge
        #0.1 en = 1'b0;
        #0.1 started = 1'b1;
        check_off("at power-up");

        foreach (phases[index]) begin
            session(1'b1, phases[index], -10);
            session(1'b0, phases[index], -10);
        end

        // MODE changes while EN is high, left changed when EN falls
        session(1'b1, 0.25, 1);
        check_off("after a fast session that ended with MODE low");
        session(1'b0, 0.75, 1);
        session(1'b1, 0.75, 5);

        $display("sessions = %0d", sessions);
        $display("checks = %0d", checks);
        $display("decisions = %0d", decisions);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule


module reset_test;

    localparam real PERIOD = 31.25;

    logic clk, en, mode, d;
    wire dout, ready, mode_q;

    rx_ctrl dut (.clk(clk), .en(en), .mode(mode), .d(d), .dout(dout), .ready(ready),
                 .mode_q(mode_q));

    integer unknown = 0;
    integer checks = 0;

    task automatic count(string where);
        integer found;
        found = 0;
        checks++;
        if ($isunknown(dout))
            found++;
        if ($isunknown(ready))
            found++;
        if ($isunknown(mode_q))
            found++;
        if (found > 0)
            $display("unknown %s: dout %b, ready %b, mode_q %b", where, dout, ready, mode_q);
        unknown += found;
    endtask

    initial begin
        // every input unknown at power-up, then EN low
        #1 en = 1'b0;
        mode = 1'b1;
        d = 1'b1;
        #1 count("after reset");

        clk = 1'b0;
        repeat (4) begin
            #(PERIOD / 2.0) clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
        end
        #1 count("after clock edges with EN low");

        #(PERIOD / 4.0) en = 1'b1;
        #1 count("after EN rose");
        repeat (4) begin
            #(PERIOD / 2.0 - 1.0) clk = 1'b1;
            #1 count("after a rise with EN high");
            #(PERIOD / 2.0 - 1.0) clk = 1'b0;
            #1 count("after a fall with EN high");
            d = ~d;
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
