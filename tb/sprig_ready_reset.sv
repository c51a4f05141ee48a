`timescale 1ns / 1ps

module sprig_ready_reset;

    localparam int FRAME = 32;
    localparam logic [4:0] BOUND = 5'd16;

    logic clk = 1'b0, en = 1'b0, pen = 1'b0;
    logic [4:0] dmax = BOUND;
    logic ready;

    sprig_ready dut (.clk, .en, .pen, .dmax, .ready);

    initial begin
        #25 clk = 1'b1;
        forever #25 clk = ~clk;
    end

    // PEN high in one cycle of four, 2 ns after the rising edge as the loop sets it
    logic driven = 1'b0;
    integer cycle = 0;

    always @(posedge clk) begin
        cycle++;
        if (driven) pen <= #2 (cycle % 4 == 0);
    end

    // EN's initial value makes no edge, so the clear first acts at the first falling edge of CLK, where counting starts
    integer unknowns = 0, checks = 0, rises = 0, risen, missed = 0;
    logic counting = 1'b0;

    initial begin
        @(negedge clk);
        #1 counting = 1'b1;
    end

    always @(clk)
        if (counting) begin
            #1 checks++;
            if ($isunknown(ready)) unknowns++;
        end

    always @(posedge ready) rises++;

    task automatic cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    // unknown inputs under EN low, then known for two cycles before the release
    task automatic unknown_inputs(input integer count);
        driven = 1'b0;
        pen = 1'bx;
        dmax = 'x;
        cycles(count);
        pen = 1'b0;
        dmax = BOUND;
        cycles(2);
    endtask

    task automatic release_en(input integer wait_frames);
        risen = rises;
        #10 en = 1'b1;
        driven = 1'b1;
        cycles(wait_frames * FRAME);
        if (rises == risen) missed++;
    endtask

    initial begin
        // EN low with known inputs, then unknown ones
        cycles(4);
        unknown_inputs(8);
        release_en(6);

        // EN low again in the middle of a cycle
        #12 en = 1'b0;
        unknown_inputs(10);
        release_en(6);

        // a 5 ns EN pulse between edges
        #12 en = 1'b0;
        #5 en = 1'b1;
        risen = rises;
        cycles(6 * FRAME);
        if (rises == risen) missed++;

        // a READY that never rose and was never unknown shows nothing of the released logic
        if (missed != 0 && unknowns == 0) $fatal(1, "READY did not rise after %0d of 3 releases of EN", missed);
        $display("edges checked: %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
