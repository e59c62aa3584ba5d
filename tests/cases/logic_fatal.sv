module fatal_bench;
    initial begin
        $display("sessions = 1");
        $display("checks = 4");
        $display("decisions = 2");
        $display("failures = 0");
        $fatal(1, "stopped before the end");
    end
endmodule
