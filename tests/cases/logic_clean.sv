module clean_bench;
    initial begin
        $display("sessions = 1");
        $display("checks = 4");
        $display("decisions = 2");
        $display("failures = 3");
        $finish(0);
    end
endmodule
