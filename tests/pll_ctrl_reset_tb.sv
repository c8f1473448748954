// Testbench that counts unknown outputs of pll_ctrl during and after reset.

`timescale 1ns/1ps

module pll_ctrl_reset_tb;

    // DUT
    logic        clk_ref = 1'b0;
    logic        rst_n;               // unknown at power-up, then asserted
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0]  paddr = 4'h0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        div = 1'b0;
    logic        en, preset, sel_pll, locked, irq;
    logic [4:0]  band;
    logic [3:0]  ratio;

    pll_ctrl dut (.*);

    // OUTPUT CHECK
    integer unknown = 0;
    integer checked = 0;

    task automatic count_unknown(input string moment);
        logic [51:0] outputs;
        outputs = {prdata, pready, en, band, preset, sel_pll, ratio, locked, irq};
        for (int i = 0; i < $bits(outputs); i++) begin
            checked++;
            if ($isunknown(outputs[i])) begin
                unknown++;
                if (unknown <= 10)
                    $display("unknown output bit %0d %s: %b", i, moment, outputs);
            end
        end
    endtask

    task automatic read_register(input logic [3:0] address);
        psel = 1'b1;
        paddr = address;
        #1;
        count_unknown($sformatf("reading 0x%h", address));
        psel = 1'b0;
    endtask

    // SEQUENCE
    // Reset acts before any clock edge. The outputs are read again with the
    // reference running and div still, as the oscillator is after power-up,
    // and then with div running.
    always #5 clk_ref = !clk_ref;

    initial begin
        #0.1 rst_n = 1'b0;
        #0.4;
        count_unknown("in reset before any clock");
        #20;
        count_unknown("in reset with the reference running");
        for (int address = 0; address < 16; address += 4)
            read_register(address[3:0]);

        rst_n = 1'b1;
        repeat (20) @(posedge clk_ref);
        #1;
        count_unknown("20 cycles after reset");
        for (int address = 0; address < 16; address += 4)
            read_register(address[3:0]);

        fork
            repeat (400) #4.1 div = !div;
        join_none
        repeat (200) @(posedge clk_ref);
        #1;
        count_unknown("with div running");

        rst_n = 1'b0;
        #0.5;
        count_unknown("in a second reset");

        $display("reset_bits = %0d", checked);
        $display("reset_x = %0d", unknown);
        $finish;
    end

endmodule
