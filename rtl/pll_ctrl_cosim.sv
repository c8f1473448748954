// Co-simulation shell around pll_ctrl that starts it acquiring on a fixed band.

`timescale 1ps/1fs

module pll_ctrl_cosim (
    input  logic [2:0] pins,     // clk_ref, div, rst_n
    output logic [7:0] flags     // ratio[3:0], preset, sel_pll, locked, slip seen
);

    // SETTINGS
    logic [3:0]  n;
    logic [15:0] f;
    logic [4:0]  band;
    integer      n_arg, f_arg, band_arg;
    string       record_path;
    integer      record;

    initial begin
        if (!$value$plusargs("n=%d", n_arg) || !$value$plusargs("f=%d", f_arg)
            || !$value$plusargs("band=%d", band_arg))
            $fatal(1, "pll_ctrl_cosim needs +n=N, +f=F and +band=B");
        if (n_arg < 8 || n_arg > 12 || f_arg < 0 || f_arg > 65535 || band_arg < 0 || band_arg > 31)
            $fatal(1, "pll_ctrl_cosim setting out of range: n=%0d f=%0d band=%0d", n_arg, f_arg, band_arg);
        n    = n_arg[3:0];
        f    = f_arg[15:0];
        band = band_arg[4:0];
        if (!$value$plusargs("record+%s", record_path))
            record_path = "pll_ctrl_ratio.txt";
        record = $fopen(record_path, "w");
        if (record == 0)
            $fatal(1, "pll_ctrl_cosim cannot write %s", record_path);
        $display("pll_ctrl_cosim n=%0d f=%0d band=%0d record=%s", n, f, band, record_path);
    end

    // CORE
    logic       clk_ref, div, rst_n;
    logic [3:0] ratio;
    logic       preset, sel_pll, locked;
    logic       slip_seen;

    assign {clk_ref, div, rst_n} = pins;
    assign flags = {ratio, preset, sel_pll, locked, slip_seen};

    pll_ctrl core (
        .clk_ref(clk_ref), .rst_n(rst_n),
        .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(4'h0), .pwdata(32'h0),
        .prdata(), .pready(),
        .div(div), .en(), .band(), .preset(preset), .sel_pll(sel_pll),
        .ratio(ratio), .locked(locked), .irq()
    );

    // START AFTER CALIBRATION
    // At the release of reset the registers, the modulator's setting and the
    // sequencer are placed where a finished band search leaves them, with
    // preset released and both reset synchronisers already through. Each
    // variable keeps its forced value after release until its flop next
    // loads, so the logic runs on from there.
    always @(posedge rst_n) begin
        force core.ref_reset_meta   = 1'b1;
        force core.ref_reset_n      = 1'b1;
        force core.div_reset_meta   = 1'b1;
        force core.div_reset_n      = 1'b1;
        force core.freq_n           = n;
        force core.freq_f           = f;
        force core.override         = 1'b1;
        force core.override_band    = band;
        force core.shadow_n         = n;
        force core.shadow_f         = f;
        force core.modulator_n      = n;
        force core.modulator_f      = f;
        force core.restart_ref      = 1'b0;
        force core.restart_meta     = 1'b0;
        force core.restart_div      = 1'b0;
        force core.band_q           = band;
        force core.state            = core.ACQUIRE;
        force core.preset_q         = 1'b0;
        #0.001;
        release core.ref_reset_meta;
        release core.ref_reset_n;
        release core.div_reset_meta;
        release core.div_reset_n;
        release core.freq_n;
        release core.freq_f;
        release core.override;
        release core.override_band;
        release core.shadow_n;
        release core.shadow_f;
        release core.modulator_n;
        release core.modulator_f;
        release core.restart_ref;
        release core.restart_meta;
        release core.restart_div;
        release core.band_q;
        release core.state;
        release core.preset_q;
    end

    // SLIP FLAG
    // Held from the first slip until reset, so the deck can read it at the end.
    always @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            slip_seen <= 1'b0;
        end else if (core.slip) begin
            slip_seen <= 1'b1;
            $display("pll_ctrl_cosim slip at %.3f ns", $realtime / 1000.0);
        end
    end

    // RATIO RECORD
    // Written 1 fs after each div edge, in seconds, as mash11_cosim writes it.
    realtime edge_time;

    always @(posedge div) begin
        edge_time = $realtime;
        #0.001;
        $fdisplay(record, "%.12e %0d", edge_time * 1.0e-12, ratio);
        $fflush(record);
    end

endmodule
