// Co-simulation shell that runs pll_ctrl through power-up, a stopped clock, repeated disables and resets in lock for the switch bench.

`timescale 1ps/1fs

module pll_ctrl_switch_cosim (
    input  logic [2:0] pins,     // clk_ref, div, rst_n
    output logic [3:0] flags     // en inverted, sel_pll, preset, locked
);

    // SETTINGS
    // Each disable round lasts ROUND_CYCLES reference cycles. Against a PLL
    // clock of 12.36 periods per reference cycle, every round moves the
    // disable by 0.32 of a PLL period, so ten rounds fall at ten phases.
    localparam int ROUNDS       = 10;
    localparam int ROUND_CYCLES = 12;
    localparam int DISABLE_AT   = 4;     // enable = 0 after the lock
    localparam int ENABLE_AT    = 9;     // enable = 1 again

    // CORE
    logic        clk_ref, div, rst_n;
    logic        psel, penable, pwrite;
    logic [31:0] pwdata;
    logic        en, sel_pll, preset, locked;
    logic        was_locked = 1'b0;         // state at the last reference edge

    // The deck's bridges start at 0 and follow only changes, and until the
    // deck's first inputs reach the logic its outputs are unknown. en leaves
    // inverted, so that the bridge's start shows en high as reset holds it,
    // and each unknown bit is shown at its reset value.
    assign {clk_ref, div, rst_n} = pins;
    assign flags = {en === 1'bx ? 1'b0 : !en, sel_pll === 1'bx ? 1'b0 : sel_pll,
                    preset === 1'bx ? 1'b1 : preset, locked === 1'bx ? 1'b0 : locked};

    pll_ctrl core (
        .clk_ref(clk_ref), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(4'h0), .pwdata(pwdata),
        .prdata(), .pready(),
        .div(div), .en(en), .band(), .preset(preset), .sel_pll(sel_pll),
        .ratio(), .locked(locked), .irq()
    );

    // CTRL.ENABLE
    // The bit is set in the register itself, half a cycle before the edge
    // at which a write would take it. The bus cycles would only stretch
    // every round by four reference cycles, and the transistor run with it.
    initial begin
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        pwdata  = '0;
    end

    task automatic set_enable(input logic value);
        @(negedge clk_ref);
        if (value)
            force core.enable = 1'b1;
        else
            force core.enable = 1'b0;
        #1;
        release core.enable;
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

    always @(posedge clk_ref)
        was_locked <= core.state == core.LOCKED;

    // SEQUENCE
    // Power-up runs from the deck's reset until the bias wait. The first lock
    // is held until the deck stops div, and the logic's own loss of lock
    // follows. Each round then starts in lock, disables and enables again.
    // After the last round LOCKED is forced at every bias wait, and the deck's
    // rst_n pulses find the logic in lock.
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
            repeat (DISABLE_AT) @(posedge clk_ref);
            set_enable(1'b0);
            repeat (ENABLE_AT - DISABLE_AT) @(posedge clk_ref);
            set_enable(1'b1);
            repeat (ROUND_CYCLES - ENABLE_AT) @(posedge clk_ref);
            if (core.state != core.BIAS)
                $fatal(1, "pll_ctrl_switch_cosim round %0d: state %0d, not BIAS", round, core.state);
        end

        // RESETS IN LOCK
        forever begin
            enter_lock();
            @(negedge rst_n);
            if (!was_locked)
                $fatal(1, "pll_ctrl_switch_cosim reset at %.3f ns out of lock", $realtime / 1000.0);
            $display("pll_ctrl_switch_cosim reset in lock at %.3f ns", $realtime / 1000.0);
            @(posedge rst_n);
            wait (core.state == core.BIAS);
        end
    end

endmodule
