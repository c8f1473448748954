// Counting model of the divider chain under pll_ctrl, for the lock bench's settling run.

`timescale 1ps/1fs

module settle_divider (
    input  logic vco,
    input  logic clk_ref,
    input  logic rst_n,       // counter
    input  logic control_rst_n,
    output logic div,
    output logic preset,
    output logic sel_pll,
    output logic locked,
    output logic slip_seen
);

    // CONTROL LOGIC
    // pll_ctrl_cosim takes its settings and the ratio record's path from the
    // plusargs and starts in the state that follows calibration. It sees div
    // as late as the phase detector does, +delay=PS after the counter's edge,
    // so that its lock and slip detection and the record match the deck's div.
    real        view_delay;
    logic       div_seen = 1'b0;
    logic [3:0] ratio;

    initial begin
        if (!$value$plusargs("delay=%f", view_delay))
            $fatal(1, "settle_divider needs +delay=PS");
    end

    always @(div)
        div_seen <= #(view_delay) div;

    pll_ctrl_cosim control (
        .pins({clk_ref, div_seen, control_rst_n}),
        .flags({ratio, preset, sel_pll, locked, slip_seen})
    );

    // COUNTER
    // Each cycle lasts the ratio taken at the first oscillator edge after
    // pll_ctrl has seen the div edge that starts it, when all four bits hold
    // that cycle's value. Bit 0 moves to the next cycle's value at the falling
    // edge of div, so comparing with ratio itself at the end of the cycle would
    // count 7 as 6 and 8 as 9 at a 7/8 crossing. div is high for two
    // oscillator periods.
    logic [3:0] count;
    logic [3:0] length;
    logic       seen = 1'b0;
    logic       taken = 1'b0;

    always @(posedge div_seen)
        seen <= !seen;

    always_ff @(posedge vco or negedge rst_n) begin
        if (!rst_n) begin
            count <= 4'd0;
            div   <= 1'b0;
        end else if (count != 4'd0 && count + 4'd1 >= length) begin
            count <= 4'd0;
            div   <= 1'b1;
        end else begin
            if (count == 4'd1)
                div <= 1'b0;
            count <= count + 4'd1;
        end
    end

    always_ff @(posedge vco or negedge rst_n) begin
        if (!rst_n) begin
            length <= 4'd8;
            taken  <= seen;
        end else if (seen != taken) begin
            length <= ratio;
            taken  <= seen;
        end
    end

endmodule
