`timescale 1ps / 1ps

module timer_reset_tb;

    localparam longint PERIOD = 12207;            // TCLK at 81.92 MHz
    localparam int CHECKED_PERIODS = 16;

    // Inputs stay X until driven, and no register of the DUT is set by the bench
    logic        tclk;
    logic        trst_n;
    logic        start;
    logic        trip;
    logic [9:0]  count;
    logic        done;
    wire  [10:0] outputs = {done, count};
    logic [10:0] unknown = '0;                   // bits seen X or Z after TRST_N

    sp_trim_timer dut (.*);

    // RESET WITH UNKNOWN INPUTS
    initial begin
        #(3 * PERIOD);
        trst_n = 1'b0;
        #(PERIOD);
        for (int i = 0; i < 11; i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
        #(PERIOD);

        tclk  = 1'b0;
        start = 1'b0;
        trip  = 1'b0;
        fork
            forever begin
                #(PERIOD / 2) tclk = 1'b1;
                #(PERIOD - PERIOD / 2) tclk = 1'b0;
            end
        join_none
        #(4 * PERIOD + PERIOD / 4);
        trst_n = 1'b1;

        // OUTPUTS AFTER RELEASE
        repeat (CHECKED_PERIODS) begin
            @(negedge tclk);
            for (int i = 0; i < 11; i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
        end

        for (int i = 0; i < 10; i++)
            if (unknown[i])
                $display("unknown after reset: count[%0d]", i);
        if (unknown[10])
            $display("unknown after reset: done");
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
