// Co-simulation shell that runs pll_ctrl through power-up, repeated disables in lock and a stopped clock for the switch bench.

`timescale 1ps/1fs

module pll_ctrl_switch_cosim (
    input  logic [2:0] pins,     // clk_ref, div, rst_n
    output logic [3:0] flags     // en, sel_pll, preset, locked
);

    // SETTINGS
    // Each disable round lasts ROUND_CYCLES reference cycles. Against a PLL
    // clock of 12.36 reference periods per cycle, every round moves the
    // disable by 0.76 of a PLL period, so ten rounds fall at ten phases.
    localparam int ROUNDS       = 10;
    localparam int ROUND_CYCLES = 16;
    localparam int DISABLE_AT   = 5;     // APB write of enable = 0
    localparam int ENABLE_AT    = 12;    // APB write of enable = 1

    // CORE
    logic        clk_ref, div, rst_n;
    logic        psel, penable, pwrite;
    logic [31:0] pwdata;
    logic        en, sel_pll, preset, locked;

    assign {clk_ref, div, rst_n} = pins;
    assign flags = {en, sel_pll, preset, locked};

    pll_ctrl core (
        .clk_ref(clk_ref), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(4'h0), .pwdata(pwdata),
        .prdata(), .pready(),
        .div(div), .en(en), .band(), .preset(preset), .sel_pll(sel_pll),
        .ratio(), .locked(locked), .irq()
    );

    // APB WRITES OF CTRL
    initial begin
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        pwdata  = '0;
    end

    task automatic write_ctrl(input logic [31:0] value);
        @(posedge clk_ref) #1000;
        psel   = 1'b1;
        pwrite = 1'b1;
        pwdata = value;
        @(posedge clk_ref) #1000;
        penable = 1'b1;
        @(posedge clk_ref) #1000;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    // START IN LOCK
    // The calibration and the acquisition take about 14 us, far too long for
    // a transistor run, so the sequencer is placed in LOCKED with its window
    // started at the present count. Everything after that is the logic's own.
    task automatic enter_lock();
        @(negedge clk_ref);
        force core.state        = core.LOCKED;
        force core.count_start  = core.count;
        force core.window       = 6'd0;
        force core.window_slip  = 1'b0;
        force core.preset_q     = 1'b0;
        force core.locked_q     = 1'b1;
        #1;
        release core.state;
        release core.count_start;
        release core.window;
        release core.window_slip;
        release core.preset_q;
        release core.locked_q;
        $display("pll_ctrl_switch_cosim lock at %.3f ns", $realtime / 1000.0);
    endtask

    // SEQUENCE
    // Power-up runs from the deck's reset until the bias wait. The first lock
    // is held until the deck stops div, and the logic's own loss of lock
    // follows. Each round then starts in lock, disables and enables again.
    initial begin
        @(posedge rst_n);
        wait (core.state == core.BIAS);
        enter_lock();
        wait (core.state != core.LOCKED);
        $display("pll_ctrl_switch_cosim loss of lock at %.3f ns", $realtime / 1000.0);
        wait (core.state == core.BIAS || core.state == core.CLEAR || core.state == core.LOST);
        repeat (3) @(posedge div);
        for (int round = 0; round < ROUNDS; round++) begin
            enter_lock();
            repeat (DISABLE_AT - 1) @(posedge clk_ref);
            write_ctrl(32'h2);
            repeat (ENABLE_AT - DISABLE_AT - 3) @(posedge clk_ref);
            write_ctrl(32'h3);
            wait (core.state == core.BIAS);
            repeat (ROUND_CYCLES - ENABLE_AT - 3) @(posedge clk_ref);
            if (core.state != core.BIAS)
                $fatal(1, "pll_ctrl_switch_cosim round %0d: state %0d, not BIAS", round, core.state);
        end
    end

endmodule
