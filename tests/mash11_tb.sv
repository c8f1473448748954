// Self-checking testbench that replays reference vectors into mash11.

`timescale 1ns/1ps

module mash11_tb;

    // DUT
    logic        div = 1'b1;       // high, so the first vector gives a falling edge too
    logic        rst_n = 1'b1;      // high, so the first vector gives a falling edge
    logic        restart = 1'b0;
    logic [3:0]  n = 4'd8;
    logic [15:0] f = '0;
    logic [3:0]  ratio;

    mash11 dut (.*);

    // VECTOR FILE
    // Each line holds rst_n, restart, n, f and the expected ratio after the
    // div edge, in decimal. The first line gives the number of vectors.
    string  path;
    integer file, fields, expected_count;
    integer line_rst_n, line_restart, line_n, line_f, line_ratio;

    // CHECK STATE
    integer cycles = 0;
    integer errors = 0;
    integer segment_cycles = 0;
    longint segment_sum = 0;        // sum of y over the segment
    integer segment_n = -1, segment_f = -1;
    bit     segment_clean = 1'b0;   // began at a reset or restart
    integer y;

    task automatic fail(input string message);
        errors++;
        if (errors <= 10)
            $display("FAIL cycle %0d: %s", cycles, message);
    endtask

    // Sum of y over K cycles stays within a few units of K*F, since only the
    // end states of the two accumulators enter it.
    task automatic close_segment;
        longint excess;
        if (segment_cycles > 0) begin
            excess = segment_sum * 65536 - longint'(segment_cycles) * segment_f;
            if (excess >= 3 * 65536 || excess <= -3 * 65536)
                fail($sformatf("mean of y %f over %0d cycles, f/65536 = %f",
                     real'(segment_sum) / segment_cycles, segment_cycles,
                     segment_f / 65536.0));
            else if (segment_cycles >= 1000)
                $display("segment n=%0d f=0x%04h cycles=%0d mean_y=%.6f F=%.6f",
                         segment_n, segment_f, segment_cycles,
                         real'(segment_sum) / segment_cycles, segment_f / 65536.0);
        end
        segment_cycles = 0;
        segment_sum = 0;
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        if ($fscanf(file, "%d\n", expected_count) != 1 || expected_count <= 0)
            $fatal(1, "bad vector count in %s", path);

        // REPLAY
        while (cycles < expected_count) begin
            fields = $fscanf(file, "%d %d %d %d %d\n",
                             line_rst_n, line_restart, line_n, line_f, line_ratio);
            if (fields != 5)
                $fatal(1, "garbled or missing vector at line %0d", cycles + 2);

            #2;
            n = line_n[3:0];
            f = line_f[15:0];
            restart = line_restart[0];
            rst_n = line_rst_n[0];

            // The inputs change in the high phase, ahead of the falling edge
            // that loads ratio bit 0, as the reference-domain registers will.
            #2 div = 1'b0;

            // asynchronous reset must act before the edge
            if (!rst_n) begin
                #1;
                if ($isunknown(ratio) || ratio !== 4'd8)
                    fail($sformatf("ratio %b during reset", ratio));
            end

            #3 div = 1'b1;
            #1;
            if ($isunknown(ratio))
                fail($sformatf("unknown ratio %b", ratio));
            else if (ratio !== line_ratio[3:0])
                fail($sformatf("ratio %0d, reference %0d (n=%0d f=0x%04h)",
                     ratio, line_ratio, n, f));

            // SEGMENT STATISTICS
            if (!rst_n || restart || n != segment_n || f != segment_f) begin
                close_segment();
                segment_n = n;
                segment_f = f;
                segment_clean = !rst_n || restart;
            end
            if (rst_n && !restart) begin
                y = integer'(ratio) - integer'(n);
                if (y < -1 || y > 2)
                    fail($sformatf("y = %0d out of range", y));
                if (segment_clean && f == 0 && y != 0)
                    fail($sformatf("y = %0d on an integer setting", y));
                segment_cycles++;
                segment_sum += y;
            end

            #4;
            cycles++;
        end
        close_segment();

        if (!$feof(file) && $fscanf(file, "%d", line_ratio) == 1)
            fail("vectors left after the stated count");
        $fclose(file);

        if (errors != 0)
            $fatal(1, "MASH11 FAIL %0d errors in %0d cycles", errors, cycles);
        $display("MASH11 PASS %0d cycles", cycles);
        $finish;
    end

endmodule
