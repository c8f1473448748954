// Co-simulation shell around mash11 that writes the ratio record.

`timescale 1ps/1fs

module mash11_cosim (
    input  logic       div,
    input  logic       rst_n,
    input  logic       restart,
    output logic [3:0] ratio
);

    // SETTINGS
    // n and f are plusargs, set once per run in the model line. This keeps
    // the analog deck to three bridged inputs.
    logic [3:0]  n;
    logic [15:0] f;
    integer      n_arg, f_arg;
    string       record_path;
    integer      record;

    initial begin
        if (!$value$plusargs("n=%d", n_arg) || !$value$plusargs("f=%d", f_arg))
            $fatal(1, "mash11_cosim needs +n=N and +f=F");
        if (n_arg < 8 || n_arg > 12 || f_arg < 0 || f_arg > 65535)
            $fatal(1, "mash11_cosim setting out of range: n=%0d f=%0d", n_arg, f_arg);
        n = n_arg[3:0];
        f = f_arg[15:0];
        if (!$value$plusargs("record+%s", record_path))
            record_path = "mash11_ratio.txt";
        record = $fopen(record_path, "w");
        if (record == 0)
            $fatal(1, "mash11_cosim cannot write %s", record_path);
        $display("mash11_cosim n=%0d f=%0d record=%s", n, f, record_path);
    end

    mash11 modulator (
        .div(div), .rst_n(rst_n), .restart(restart), .n(n), .f(f), .ratio(ratio)
    );

    // RATIO RECORD
    // The line is written 1 fs after the edge so that it holds the ratio
    // that the flops put out at that edge. Time is in seconds.
    realtime edge_time;

    always @(posedge div) begin
        edge_time = $realtime;
        #0.001;
        $fdisplay(record, "%.12e %0d", edge_time * 1.0e-12, ratio);
        $fflush(record);
    end

endmodule
