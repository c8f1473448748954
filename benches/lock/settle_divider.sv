// Counting model of the divider chain with the modulator, for the lock bench's settling run.

`timescale 1ps/1fs

module settle_divider (
    input  logic       vco,
    input  logic       rst_n,
    input  logic       restart,
    output logic       div,
    output logic [3:0] ratio
);

    // SETTINGS
    logic [3:0]  n;
    logic [15:0] f;
    string       record_path;
    integer      record;

    initial begin
        if (!$value$plusargs("n=%d", n) || !$value$plusargs("f=%d", f))
            $fatal(1, "settle_divider needs +n=N and +f=F");
        if (!$value$plusargs("record+%s", record_path))
            $fatal(1, "settle_divider needs +record+PATH");
        record = $fopen(record_path, "w");
        if (record == 0)
            $fatal(1, "settle_divider cannot write %s", record_path);
    end

    mash11 modulator (
        .div(div), .rst_n(rst_n), .restart(restart), .n(n), .f(f), .ratio(ratio)
    );

    // COUNTER
    // A cycle that starts at a div edge lasts the ratio that the modulator puts out at
    // that edge, as in the transistor chain. div stays high for two oscillator periods.
    logic [3:0] count;

    always_ff @(posedge vco or negedge rst_n) begin
        if (!rst_n) begin
            count <= 4'd0;
            div   <= 1'b0;
        end else if (count + 4'd1 >= ratio) begin
            count <= 4'd0;
            div   <= 1'b1;
        end else begin
            count <= count + 4'd1;
            if (count == 4'd1)
                div <= 1'b0;
        end
    end

    // RATIO RECORD
    realtime edge_time;

    always @(posedge div) begin
        edge_time = $realtime;
        #0.001;
        $fdisplay(record, "%.12e %0d", edge_time * 1.0e-12, ratio);
        $fflush(record);
    end

endmodule
