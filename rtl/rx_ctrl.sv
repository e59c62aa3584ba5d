module rx_ctrl (
    input  logic clk,
    input  logic en,
    input  logic mode,
    input  logic d,
    output logic dout,
    output logic ready,
    output logic mode_q
);

    localparam logic [4:0] FAST_WINDOWS = 5'd24;
    localparam logic [4:0] SLOW_WINDOWS = 5'd3;

    logic open_gate;
    logic armed;
    logic gclk;
    logic counting;
    logic count_open;
    logic cclk;
    logic [4:0] windows;

    // mode is taken while the macro is off and held while it runs
    always_latch
        if (!en) mode_q = mode;

    // The clock gate holds the registers' clock still while en is low, so a running clk
    // draws nothing in power-down, and opens only while clk is low after en rises, so the
    // reset is released before the first edge and the first rise that passes starts a full
    // window. Kit cells are placed by hand, because a glitch here would miscount.
    sg13g2_nor2b_1 u_open (.A(clk), .B_N(en), .Y(open_gate));
    sg13g2_dlhrq_1 u_armed (.D(1'b1), .GATE(open_gate), .RESET_B(en), .Q(armed));
    sg13g2_and2_1 u_gate (.A(clk), .B(armed), .X(gclk));

    // full windows since en, counted up to the mode's wait and then left unclocked
    assign counting = windows < (mode_q ? FAST_WINDOWS : SLOW_WINDOWS);
    sg13g2_dllrq_1 u_count_open (.D(counting), .GATE_N(gclk), .RESET_B(en), .Q(count_open));
    sg13g2_and2_1 u_count_gate (.A(gclk), .B(count_open), .X(cclk));

    always_ff @(posedge cclk or negedge en)
        if (!en)
            windows <= '0;
        else
            windows <= windows + 5'd1;

    // decision and ready at the fall of clk, as the sampler holds
    always_ff @(negedge gclk or negedge en)
        if (!en) begin
            dout  <= 1'b0;
            ready <= 1'b0;
        end else begin
            dout  <= d;
            ready <= !counting;
        end

endmodule
