module no_summary_bench;
    initial begin
        $display("sessions = 1");
        $display("checks = 4");
        $display("decisions = 2");
        $finish(0);
    end
endmodule
