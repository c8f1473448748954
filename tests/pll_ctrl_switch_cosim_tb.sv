// Testbench that runs the switch bench's co-simulation shell alone and prints each change of its outputs.

`timescale 1ps/1fs

module pll_ctrl_switch_cosim_tb;

    // CLOCKS AS IN THE SWITCH BENCH
    logic       clk_ref = 1'b0, div = 1'b0, rst_n = 1'b0;
    logic [3:0] flags;

    pll_ctrl_switch_cosim shell (.pins({clk_ref, div, rst_n}), .flags(flags));

    initial begin
        #2000;
        forever begin
            clk_ref = 1'b1;
            #5000;
            clk_ref = 1'b0;
            #5000;
        end
    end

    // div stops between 150 and 400 ns
    initial begin
        #4000;
        forever begin
            if ($realtime < 150000 || $realtime > 400000)
                div = 1'b1;
            #3000;
            div = 1'b0;
            #7000;
        end
    end

    // power-up reset, then five resets in lock of 30 ns at the deck's times
    int reset_at [5] = '{1660463, 1760949, 1860625, 1961111, 2060787};

    initial begin
        #25000 rst_n = 1'b1;
        foreach (reset_at[k]) begin
            #(reset_at[k] - $realtime) rst_n = 1'b0;
            #30000 rst_n = 1'b1;
        end
        #15000 $finish;
    end

    // OUTPUT CHANGES
    always @(flags)
        $display("flags %0.3f en=%b sel=%b", $realtime / 1000.0, !flags[3], flags[2]);

endmodule
