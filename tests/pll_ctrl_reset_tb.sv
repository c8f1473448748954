// Testbench that checks the outputs and registers of pll_ctrl for unknown bits and reset levels.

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

    // BIT CHECK
    // A bit counts once, as unknown or, where its level is fixed, as a
    // mismatch. reset_x is the sum of both.
    localparam int REPORT_LIMIT = 20;

    integer checked = 0;
    integer unknown = 0;
    integer mismatch = 0;
    integer reported = 0;

    task automatic check(input string moment, input string name, input logic [31:0] value,
                         input int width, input logic [31:0] level, input logic fixed);
        string read_text = "";
        string level_text = "";
        int bad = 0;

        for (int i = width - 1; i >= 0; i--) begin
            checked++;
            read_text = {read_text, $sformatf("%b", value[i])};
            if (fixed)
                level_text = {level_text, $sformatf("%b", level[i])};
            else
                level_text = {level_text, "-"};
            if ($isunknown(value[i])) begin
                unknown++;
                bad++;
            end else if (fixed && value[i] !== level[i]) begin
                mismatch++;
                bad++;
            end
        end

        if (bad > 0) begin
            reported++;
            if (reported <= REPORT_LIMIT)
                $display("%s, %s: read %s, expected %s", moment, name, read_text, level_text);
        end
    endtask

    // OUTPUT LEVELS
    // ratio is only checked for unknown bits, since its reset value is the
    // modulator's own and not a register field.
    task automatic check_outputs(input string moment, input logic band_fixed);
        check(moment, "pready", pready, 1, 1'b1, 1'b1);
        check(moment, "en", en, 1, 1'b1, 1'b1);
        check(moment, "band", band, 5, 5'd16, band_fixed);
        check(moment, "preset", preset, 1, 1'b1, 1'b1);
        check(moment, "sel_pll", sel_pll, 1, 1'b0, 1'b1);
        check(moment, "ratio", ratio, 4, '0, 1'b0);
        check(moment, "locked", locked, 1, 1'b0, 1'b1);
        check(moment, "irq", irq, 1, 1'b0, 1'b1);
    endtask

    task automatic check_idle(input string moment, input logic band_fixed);
        check_outputs(moment, band_fixed);
        check(moment, "prdata", prdata, 32, '0, 1'b1);
    endtask

    // REGISTER MAP
    logic [31:0] listed;

    task automatic field(input string moment, input string name, input int low, input int width,
                         input logic [31:0] level);
        check(moment, name, prdata >> low, width, level, 1'b1);
        for (int i = low; i < low + width; i++) begin
            if (listed[i])
                $fatal(1, "%s overlaps another field", name);
            listed[i] = 1'b1;
        end
    endtask

    task automatic read_register(input string moment, input logic [3:0] address, input logic [3:0] state);
        string register;

        psel = 1'b1;
        paddr = address;
        #1;
        moment = $sformatf("%s, reading 0x%h", moment, address);
        check_outputs(moment, 1'b1);

        listed = '0;
        case (address)
            4'h0: begin
                register = "CTRL";
                field(moment, "CTRL.enable", 0, 1, 1'b1);
                field(moment, "CTRL.auto_return", 1, 1, 1'b1);
                field(moment, "CTRL.force_ref", 2, 1, 1'b0);
                field(moment, "CTRL.restart", 3, 1, 1'b0);
            end
            4'h4: begin
                register = "FREQ";
                field(moment, "FREQ.F", 0, 16, 16'd0);
                field(moment, "FREQ.N", 16, 4, 4'd10);
            end
            4'h8: begin
                register = "LOOP";
                field(moment, "LOOP.override_band", 0, 5, 5'd16);
                field(moment, "LOOP.override", 5, 1, 1'b0);
                field(moment, "LOOP.reach", 8, 8, 8'd16);
            end
            4'hC: begin
                register = "STATUS";
                field(moment, "STATUS.locked", 0, 1, 1'b0);
                field(moment, "STATUS.lost", 1, 1, 1'b0);
                field(moment, "STATUS.cal_fail", 2, 1, 1'b0);
                field(moment, "STATUS.rejected", 3, 1, 1'b0);
                field(moment, "STATUS.ref_stopped", 4, 1, 1'b0);
                field(moment, "STATUS.band", 8, 5, 5'd16);
                field(moment, "STATUS.state", 16, 4, state);
            end
            default: $fatal(1, "no register at 0x%h", address);
        endcase

        // unlisted bits
        for (int i = 0; i < 32; i++)
            if (!listed[i])
                check(moment, $sformatf("%s bit %0d", register, i), prdata[i], 1, 1'b0, 1'b1);

        psel = 1'b0;
    endtask

    task automatic read_registers(input string moment, input logic [3:0] state);
        for (int address = 0; address < 16; address += 4)
            read_register(moment, address[3:0], state);
    endtask

    // SEQUENCE
    // Reset acts before any clock edge. The outputs are read again with the
    // reference running and div still, as the oscillator is after power-up,
    // and then with div running.
    always #5 clk_ref = !clk_ref;

    initial begin
        #0.1 rst_n = 1'b0;
        #0.4;
        check_idle("in reset before any clock", 1'b1);
        #20;
        check_idle("in reset with the reference running", 1'b1);
        read_registers("in reset", 4'd0);

        // STATUS.state reads OFF (0) in reset and moves to BIAS (1) about
        // four cycles after the release, where it stays for 100 cycles, so
        // it is expected to read 1 at this look. The other levels hold
        // until the band search.
        rst_n = 1'b1;
        repeat (20) @(posedge clk_ref);
        #1;
        check_idle("20 cycles after reset", 1'b1);
        read_registers("20 cycles after reset", 4'd1);

        // The band search has started by this look and moves band, but
        // preset, sel_pll, locked and irq keep their levels until ACQUIRE.
        fork
            forever #4.1 div = !div;
        join_none
        repeat (200) @(posedge clk_ref);
        #1;
        check_idle("with div running", 1'b0);

        rst_n = 1'b0;
        #0.5;
        check_idle("in a second reset", 1'b1);
        read_registers("in a second reset", 4'd0);

        if (reported > REPORT_LIMIT)
            $display("%0d more failing fields not listed", reported - REPORT_LIMIT);
        $display("reset_bits = %0d", checked);
        $display("reset_unknown = %0d", unknown);
        $display("reset_mismatch = %0d", mismatch);
        $display("reset_x = %0d", unknown + mismatch);
        $finish;
    end

endmodule
