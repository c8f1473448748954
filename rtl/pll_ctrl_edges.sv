// Counter of div edges, its crossing into the reference domain, and the slip detector.

module pll_ctrl_edges (
    input  logic       clk_ref,
    input  logic       ref_reset_n,
    input  logic       div,
    input  logic       div_reset_n,
    input  logic       align,    // take the present phase as the baseline
    output logic [9:0] count,    // div edges, as sampled on the rising reference edge
    output logic       slip
);

    // DIV DOMAIN
    // Only the Gray register leaves this domain, and it moves one bit per div
    // edge, so every sample in the reference domain reads an old or a new count.
    logic [9:0] div_binary, div_binary_next, div_gray;

    assign div_binary_next = div_binary + 10'd1;

    always_ff @(posedge div or negedge div_reset_n) begin
        if (!div_reset_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_binary_next;
            div_gray   <= div_binary_next ^ (div_binary_next >> 1);
        end
    end

    // GRAY TO BINARY
    function automatic logic [9:0] from_gray(input logic [9:0] gray);
        logic [9:0] binary;
        binary[9] = gray[9];
        for (int i = 8; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    // RISING-EDGE SAMPLER
    logic [9:0] rise_meta, rise_gray, rise_count, rise_previous;
    logic signed [3:0] rise_error, rise_error_next;
    logic       rise_event, rise_sign;
    logic [9:0] rise_delta;
    logic [1:0] rise_step;              // div edges in one interval, at most 3

    always_ff @(posedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            rise_meta <= '0;
            rise_gray <= '0;
        end else begin
            rise_meta <= div_gray;
            rise_gray <= rise_meta;
        end
    end

    assign rise_count = from_gray(rise_gray);
    assign count      = rise_count;

    // The error is the number of div edges gained on the reference since the
    // baseline. One interval off that the next undoes is wander, so a change
    // counts only when the error stays off, with one sign, for two samples.
    assign rise_delta      = rise_count - rise_previous;
    assign rise_error_next = rise_error + $signed({2'b00, rise_step}) - 4'sd1;
    assign rise_step       = rise_delta > 10'd3 ? 2'd3 : rise_delta[1:0];

    always_ff @(posedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            rise_previous <= '0;
            rise_error    <= '0;
            rise_event    <= 1'b0;
            rise_sign     <= 1'b0;
        end else begin
            rise_previous <= rise_count;
            rise_event    <= 1'b0;
            if (align) begin
                rise_error <= '0;
            end else if (rise_error != 0 && rise_error_next != 0
                         && rise_error[3] == rise_error_next[3]) begin
                rise_error <= '0;
                rise_event <= 1'b1;
                rise_sign  <= !rise_error_next[3];
            end else begin
                rise_error <= rise_error_next;
            end
        end
    end

    // FALLING-EDGE SAMPLER
    logic [9:0] fall_meta, fall_gray, fall_count, fall_previous;
    logic signed [3:0] fall_error, fall_error_next;
    logic       fall_event, fall_sign;
    logic [9:0] fall_delta;
    logic [1:0] fall_step;              // div edges in one interval, at most 3

    always_ff @(negedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            fall_meta <= '0;
            fall_gray <= '0;
        end else begin
            fall_meta <= div_gray;
            fall_gray <= fall_meta;
        end
    end

    assign fall_count      = from_gray(fall_gray);
    assign fall_delta      = fall_count - fall_previous;
    assign fall_error_next = fall_error + $signed({2'b00, fall_step}) - 4'sd1;
    assign fall_step       = fall_delta > 10'd3 ? 2'd3 : fall_delta[1:0];

    always_ff @(negedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            fall_previous <= '0;
            fall_error    <= '0;
            fall_event    <= 1'b0;
            fall_sign     <= 1'b0;
        end else begin
            fall_previous <= fall_count;
            fall_event    <= 1'b0;
            if (align) begin
                fall_error <= '0;
            end else if (fall_error != 0 && fall_error_next != 0
                         && fall_error[3] == fall_error_next[3]) begin
                fall_error <= '0;
                fall_event <= 1'b1;
                fall_sign  <= !fall_error_next[3];
            end else begin
                fall_error <= fall_error_next;
            end
        end
    end

    // BOTH SAMPLERS AGREE
    // A lasting change seen by one sampler alone is the phase resting across
    // that sampler's boundary. A slip moves the phase past both, so it must be
    // seen at both edges, with one sign, within two reference cycles.
    // fall_event is held from one falling edge to the next, so every rising
    // edge reads it once, over a half-cycle path.
    // The slip is left unregistered so that preset can rise at the next edge.
    logic [1:0] rise_held, fall_held;    // cycles left to find the other sampler
    logic       rise_held_sign, fall_held_sign;
    logic       agree;

    assign agree = (rise_event && fall_event && rise_sign == fall_sign)
                || (rise_event && fall_held != 0 && fall_held_sign == rise_sign)
                || (fall_event && rise_held != 0 && rise_held_sign == fall_sign);

    assign slip = agree && !align;

    always_ff @(posedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            rise_held      <= '0;
            fall_held      <= '0;
            rise_held_sign <= 1'b0;
            fall_held_sign <= 1'b0;
        end else begin
            if (align || agree) begin
                rise_held <= '0;
                fall_held <= '0;
            end else begin
                if (rise_event) begin
                    rise_held      <= 2'd2;
                    rise_held_sign <= rise_sign;
                end else if (rise_held != 0) begin
                    rise_held <= rise_held - 2'd1;
                end

                if (fall_event) begin
                    fall_held      <= 2'd2;
                    fall_held_sign <= fall_sign;
                end else if (fall_held != 0) begin
                    fall_held <= fall_held - 2'd1;
                end
            end
        end
    end

endmodule
