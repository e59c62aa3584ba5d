`timescale 1ns/1ps

module rx_model #(
`include "rx_model_parameters.svh"
) (
    input  real  RXP,
    input  real  RXN,
    input  logic CLK,
    input  logic EN,
    input  logic MODE,
    output logic DOUT,
    output logic READY
);

    localparam real NS = 1e-9;
    localparam real PI = 3.14159265358979;
    localparam real TAU_HP = 1.0 / (2.0 * PI * FHP);

    // end-of-window values, read by the testbenches
    real s1_diff = 0.0;
    real s1_cm = VDD;
    real s2_diff = 0.0;
    real s2_cm = VDD;

    logic mode_q;
    logic decision = 1'b1;

    rx_ctrl u_ctrl (.clk(CLK), .en(EN), .mode(MODE), .d(decision), .dout(DOUT), .ready(READY),
                    .mode_q(mode_q));

    function real seconds();
        return $realtime * NS;
    endfunction

    // stage equation
    function real stage_diff(real gm, real c, real window, real tau, real v, real vsat);
        real active;
        active = window > tau ? window - tau : 0.0;
        return vsat * $tanh(gm / c * active * v / vsat);
    endfunction

    function real stage_cm(real current, real window, real c);
        return VDD - current * window / c;
    endfunction

    // bias start-up, mean settled fraction over a window
    real t_enable = 0.0;

    function real bias_fraction(real start, real stop);
        real from_start, from_stop;
        if (TBIAS <= 0.0 || stop <= start)
            return 1.0;
        from_start = (start - t_enable) / TBIAS;
        from_stop = (stop - t_enable) / TBIAS;
        if (from_start > 40.0)
            return 1.0;
        return 1.0 - TBIAS / (stop - start) * ($exp(-from_start) - $exp(-from_stop));
    endfunction

    // input coupling, a first-order high-pass settled on a zero input at time zero
    real hp_time = 0.0;
    real hp_level = 0.0;
    real hp_area = 0.0;
    real rx_last = 0.0;

    function real coupled_area(real now);
        return hp_area + hp_level * TAU_HP * (1.0 - $exp(-(now - hp_time) / TAU_HP));
    endfunction

    always @(RXP, RXN) begin
        real now, decay;
        now = seconds();
        decay = $exp(-(now - hp_time) / TAU_HP);
        hp_area += hp_level * TAU_HP * (1.0 - decay);
        hp_level = hp_level * decay + KIN * (RXP - RXN - rx_last);
        hp_time = now;
        rx_last = RXP - RXN;
    end

    // input noise
    integer noise_seed = SEED;

    function real gaussian();
        return $dist_normal(noise_seed, 0, 1000000) * 1e-6;
    endfunction

    // stage windows
    logic clkd = 1'b0;
    logic s1_active = 1'b0;
    logic s2_active = 1'b0;
    real s1_start, s1_area, s2_start, s2_input;

    task start_s1(real now);
        s1_active = 1'b1;
        s1_start = now;
        s1_area = coupled_area(now);
    endtask

    task end_s1(real now);
        real window, fraction, v;
        window = now - s1_start;
        fraction = bias_fraction(s1_start, now);
        v = (coupled_area(now) - s1_area) / window + VOS_IN + VN_IN * gaussian();
        if (mode_q) begin
            s1_diff = stage_diff(GM1_FAST * fraction, C1_FAST, window, TAU1_FAST, v, VSAT1);
            s1_cm = stage_cm(I1_FAST * fraction, window, C1_FAST);
        end else begin
            s1_diff = stage_diff(GM1_SLOW * fraction, C1_SLOW, window, TAU1_SLOW, v, VSAT1);
            s1_cm = stage_cm(I1_SLOW * fraction, window, C1_SLOW);
        end
        s1_active = 1'b0;
    endtask

    task start_s2(real now, real input_diff);
        s2_active = 1'b1;
        s2_start = now;
        s2_input = input_diff;
    endtask

    task end_s2(real now);
        real window, fraction;
        window = now - s2_start;
        fraction = bias_fraction(s2_start, now);
        if (mode_q) begin
            s2_diff = stage_diff(GM2_FAST * fraction, C2_FAST, window, TAU2_FAST, s2_input,
                                 VSAT2);
            s2_cm = stage_cm(I2_FAST * fraction, window, C2_FAST);
        end else begin
            s2_diff = stage_diff(GM2_SLOW * fraction, C2_SLOW, window, TAU2_SLOW, s2_input,
                                 VSAT2);
            s2_cm = stage_cm(I2_SLOW * fraction, window, C2_SLOW);
        end
        s2_active = 1'b0;
    endtask

    // sampler and SR latch
    task sample();
        decision = s2_diff + VOS_SA > 0.0;
    endtask

    // CLKD, the delay line
    always @(CLK)
        clkd <= #(TD / NS) CLK;

    // CLK rise: S2's window ends and the sampler decides on it
    always @(posedge CLK)
        if (EN === 1'b1) begin
            if (s2_active)
                end_s2(seconds());
            sample();
        end

    // CLKD rise: S1 leaves precharge and integrates until CLK falls
    always @(posedge clkd)
        if (EN === 1'b1 && CLK === 1'b1)
            start_s1(seconds());

    // CLK fall: S1 holds, S2 integrates on it through CC2
    always @(negedge CLK)
        if (EN === 1'b1) begin
            if (s1_active) begin
                end_s1(seconds());
                start_s2(seconds(), KC * s1_diff);
            end else
                start_s2(seconds(), 0.0);
        end

    // EN rise starts the bias and opens the phase that CLK is in; EN low precharges everything
    always @(EN)
        if (EN === 1'b1) begin
            t_enable = seconds();
            if (CLK === 1'b0)
                start_s2(t_enable, 0.0);
            else begin
                sample();
                if (clkd === 1'b1)
                    start_s1(t_enable);
            end
        end else begin
            s1_active = 1'b0;
            s2_active = 1'b0;
            s1_diff = 0.0;
            s1_cm = VDD;
            s2_diff = 0.0;
            s2_cm = VDD;
            decision = 1'b1;
        end

endmodule
