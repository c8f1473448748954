// MASH 1-1 fractional modulator for the feedback divider, clocked by div.

module mash11 (
    input  logic        div,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [3:0]  n,       // integer part, 8 to 12
    input  logic [15:0] f,       // fraction, F = f/65536
    output logic [3:0]  ratio    // n + y, y in -1..2
);

    // STATE
    logic [15:0] acc1, acc2;
    logic        carry1_d;
    logic        carry2_d;

    // ACCUMULATORS
    // The second stage adds the registered residue of the first, so the
    // first carry is delayed one cycle to match. This keeps a single 16-bit
    // adder between flops for the 4 ns div domain.
    logic [16:0] sum1, sum2;
    logic        carry1, carry2;

    assign sum1   = {1'b0, acc1} + {1'b0, f};
    assign sum2   = {1'b0, acc2} + {1'b0, acc1};
    assign carry1 = sum1[16];
    assign carry2 = sum2[16];

    // NOISE CANCELLATION
    logic signed [2:0] y;
    logic [3:0]        ratio_next;

    assign y          = $signed({2'b00, carry1_d}) + $signed({2'b00, carry2})
                      - $signed({2'b00, carry2_d});
    assign ratio_next = n + {{1{y[2]}}, y};

    // REGISTERS
    // Restart clears every accumulator and delayed carry. A residue left in
    // acc1 with f = 0 would otherwise keep acc2 wrapping and give a periodic
    // +1/-1 pattern on an integer setting.
    logic [3:0] ratio_load;

    assign ratio_load = restart ? n : ratio_next;

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            acc1       <= '0;
            acc2       <= '0;
            carry1_d   <= 1'b0;
            carry2_d   <= 1'b0;
            ratio[3:1] <= 3'b100;
        end else if (restart) begin
            acc1       <= '0;
            acc2       <= '0;
            carry1_d   <= 1'b0;
            carry2_d   <= 1'b0;
            ratio[3:1] <= ratio_load[3:1];
        end else begin
            acc1       <= sum1[15:0];
            acc2       <= sum2[15:0];
            carry1_d   <= carry1;
            carry2_d   <= carry2;
            ratio[3:1] <= ratio_load[3:1];
        end
    end

    // BIT 0 ON THE FALLING EDGE
    // The first cell takes its modulus bit within a few tens of ps of the div
    // edge, sooner than a flop and buffer can settle, so bit 0 of the next
    // ratio is put out half a div period early. It always equals what the
    // rising-edge flops will load next.
    always_ff @(negedge div or negedge rst_n) begin
        if (!rst_n)
            ratio[0] <= 1'b0;
        else
            ratio[0] <= ratio_load[0];
    end

endmodule
