// Self-checking testbench of the decimator, with its reset test
`timescale 1ns / 1ps

module decimator_tb;

    localparam int WINDOW = 4096;
    localparam real HALF_PERIOD = 31.25;
    localparam int SHOWN = 10;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        dout = 1'bx;
    logic [12:0] reading;
    logic        valid;

    bit          stream[$];
    int          expected[$];
    int          windows;
    int          tail;
    int          failures = 0;
    int          reset_unknowns = 0;
    int          pulses = 0;
    logic [12:0] held;

    decimator dut (.clk(clk), .rst_n(rst_n), .dout(dout), .reading(reading), .valid(valid));

    always #HALF_PERIOD clk = ~clk;

    function automatic int unknown_bits();
        int total = 0;
        for (int index = 0; index < 13; index++)
            if ($isunknown(reading[index])) total++;
        if ($isunknown(valid)) total++;
        return total;
    endfunction

    task automatic check(input logic [12:0] want_reading, input logic want_valid, input string where);
        reset_unknowns += unknown_bits();
        if (valid === 1'b1) pulses++;
        if (reading !== want_reading || valid !== want_valid) begin
            if (failures < SHOWN)
                $display("mismatch at %0.1f ns (%s): reading %0d valid %b, expected %0d and %b",
                         $realtime, where, reading, valid, want_reading, want_valid);
            failures++;
        end
    endtask

    task automatic read_inputs();
        string name;
        int    file;
        int    value;
        if (!$value$plusargs("stream=%s", name)) name = "";
        file = $fopen(name, "r");
        if (file == 0) begin
            $display("error: no stream file");
            $finish;
        end
        while ($fscanf(file, "%d", value) == 1) stream.push_back(value != 0);
        $fclose(file);
        if (!$value$plusargs("expected=%s", name)) name = "";
        file = $fopen(name, "r");
        if (file == 0) begin
            $display("error: no expected counts");
            $finish;
        end
        while ($fscanf(file, "%d", value) == 1) expected.push_back(value);
        $fclose(file);
        if (!$value$plusargs("windows=%d", windows) || !$value$plusargs("tail=%d", tail)) begin
            $display("error: windows and tail must be given");
            $finish;
        end
        if (expected.size() != windows + 1 || stream.size() != (windows + 1) * WINDOW + tail) begin
            $display("error: %0d bits and %0d counts do not make %0d windows, a tail of %0d and a restart window",
                     stream.size(), expected.size(), windows, tail);
            $finish;
        end
    endtask

    // One window after another from bit `first`, each reading checked at the cycle where it is due.
    // The synchroniser holds the counter for two edges after the release, so the first bit is driven
    // ahead of the third edge.
    task automatic play(input int first, input int bits, input int first_window, input string where);
        @(posedge clk);
        @(posedge clk);
        @(negedge clk);
        check(held, 1'b0, where);
        dout = stream[first];
        for (int index = 0; index < bits; index++) begin
            @(negedge clk);
            if ((index + 1) % WINDOW == 0) begin
                held = expected[first_window + index / WINDOW];
                check(held, 1'b1, where);
            end else begin
                check(held, 1'b0, where);
            end
            dout = (index + 1 < bits) ? stream[first + index + 1] : 1'bx;
        end
    endtask

    // Reset asserted 20.3 ns after a rising edge, off every clock edge
    task automatic assert_reset(input string where);
        @(posedge clk);
        #20.3 rst_n = 1'b0;
        dout = 1'bx;
        #0.5 held = '0;
        check(held, 1'b0, where);
        repeat (3) begin
            @(negedge clk);
            check(held, 1'b0, where);
        end
    endtask

    task automatic release_reset();
        @(posedge clk);
        #20.1 rst_n = 1'b1;
    endtask

    initial begin
        read_inputs();

        // power-up reset
        #10.3 rst_n = 1'b0;
        #0.5 held = '0;
        check(held, 1'b0, "power-up reset");
        release_reset();

        // consecutive windows from the release
        play(0, windows * WINDOW + tail, 0, "windows");
        if (pulses != windows) begin
            $display("%0d VALID pulses in %0d windows", pulses, windows);
            failures++;
        end

        // reset in mid-window, then one more window
        assert_reset("mid-window reset");
        release_reset();
        play(windows * WINDOW + tail, WINDOW, windows, "after reset");
        repeat (4) begin
            @(negedge clk);
            check(held, 1'b0, "after reset");
        end
        if (pulses != windows + 1) begin
            $display("%0d VALID pulses in %0d windows", pulses, windows + 1);
            failures++;
        end

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("bench complete");
        $finish;
    end

endmodule
