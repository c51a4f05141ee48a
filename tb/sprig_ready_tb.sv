`timescale 1ns / 1ps

module sprig_ready_tb;

    localparam int PERIOD = 50;
    localparam int FRAME = 32;
    localparam int IDLE = 16;
    localparam int SAMPLES = 8192;
    localparam int FRAMES = SAMPLES / FRAME + 1;
    localparam logic [4:0] NOMINAL = 5'd16;
    localparam logic [4:0] LOWERED = 5'd6;
    localparam int HOLD = 16;
    localparam logic [4:0] DIRECTED = 5'd12;
    localparam int SYNC = 2;
    localparam int BURST = 14;

    // EN starts unknown and falls at 1 ns, so its falling edge clears READY before the first check
    logic clk = 1'b0, en;
    real vin = 0.9;
    logic pen_loop, trip;
    real vout, vfb, ui;
    logic [4:0] dmax = NOMINAL;
    logic ready;

    // PEN comes from the loop model, or in the directed cases from pen_set
    logic directed = 1'b0, pen_set = 1'b0;
    wire pen = directed ? pen_set : pen_loop;

    sprig_model loop (.clk, .en, .vin, .pen(pen_loop), .trip, .vout, .vfb, .ui);
    sprig_ready dut (.clk, .en, .pen, .dmax, .ready);

    initial begin
        #(PERIOD / 2) clk = 1'b1;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // directed PEN, set 4 ns after each rising edge: high one cycle in three, or in each cycle of a burst
    integer step = 0, burst = 0;

    always @(posedge clk)
        if (directed) begin
            pen_set <= #4 burst > 0 || step % 3 == 0;
            if (burst > 0) burst--;
            step++;
        end

    integer failures = 0, cases = 0;
    string name = "reset";

    task automatic fail(input realtime at, input string what, input string expected, input string got);
        failures++;
        $display("fail at %0.1f ns, %s: %s, expected %s, got %s", at, name, what, expected, got);
    endtask

    // rule reference, updated at every falling edge of CLK
    integer sample = -1;
    integer released = 0, slot = 0, count = 0, idle = 0, bound = 0;
    logic spoiled = 1'b0, expected = 1'b0;

    always @(negedge en) begin
        released = 0;
        expected = 1'b0;
    end

    // logs for the outcome checks, one entry a falling edge
    realtime times[SAMPLES];
    logic pens[SAMPLES], readys[SAMPLES];
    integer frames[SAMPLES], totals[SAMPLES], runs[SAMPLES];
    integer frame_first[FRAMES], frame_last[FRAMES], frame_bound[FRAMES];
    integer frame = -1, run = 0;

    always @(negedge clk) begin
        sample++;
        if (sample >= SAMPLES) begin
            fail($realtime, "log", $sformatf("at most %0d cycles", SAMPLES), "more");
            $display("cases = %0d", cases);
            $display("failures = %0d", failures);
            $finish;
        end
        times[sample] = $realtime;
        pens[sample] = pen;
        frames[sample] = -1;
        totals[sample] = 0;
        runs[sample] = 0;

        if (en === 1'b1) begin
            released++;

            // two flops pass the release of EN
            if (released <= 2) begin
                slot = 0;
                count = 0;
                idle = 0;
                spoiled = 1'b0;
                bound = dmax;
                expected = 1'b0;
                run = 0;
            end else begin
                if (slot == 0) begin
                    frame++;
                    frame_first[frame] = sample;
                    frame_last[frame] = -1;
                    frame_bound[frame] = bound;
                end
                frames[sample] = frame;

                count += pen;
                idle = pen ? 0 : idle + 1;
                if (count > bound || idle >= IDLE) begin
                    expected = 1'b0;
                    spoiled = 1'b1;
                end

                run = pen ? 0 : run + 1;
                totals[sample] = count;
                runs[sample] = run;

                if (slot == FRAME - 1) begin
                    if (!spoiled && count > 0) expected = 1'b1;
                    frame_last[frame] = sample;
                    slot = 0;
                    count = 0;
                    spoiled = 1'b0;
                    bound = dmax;
                end else
                    slot++;
            end
        end

        #1 readys[sample] = ready;
    end

    // cycle by cycle comparison
    always @(posedge clk)
        if (ready !== expected) fail($realtime, "cycle check", $sformatf("%b", expected), $sformatf("%b", ready));

    // outcome checks on the logs
    function automatic logic whole(input integer f);
        return f >= 0 && f <= frame && frame_last[f] >= 0;
    endfunction

    function automatic logic good_frame(input integer f);
        if (!whole(f)) return 1'b0;
        if (totals[frame_last[f]] < 1 || totals[frame_last[f]] > frame_bound[f]) return 1'b0;
        for (int s = frame_first[f]; s <= frame_last[f]; s++)
            if (runs[s] >= IDLE) return 1'b0;
        return 1'b1;
    endfunction

    // last sample of the first good frame from frame f on, -1 if none
    function automatic integer good_end(input integer f);
        for (int g = f; g <= frame; g++)
            if (good_frame(g)) return frame_last[g];
        return -1;
    endfunction

    // first counted sample from s on whose frame's running count exceeds its bound, -1 if none
    function automatic integer first_over(input integer s, input integer last);
        for (int k = s; k <= last; k++)
            if (frames[k] >= 0 && totals[k] > frame_bound[frames[k]]) return k;
        return -1;
    endfunction

    function automatic integer first_frame(input integer s, input integer last);
        for (int k = s; k <= last; k++)
            if (frames[k] >= 0) return frames[k];
        return -1;
    endfunction

    task automatic expect_level(input integer first, input integer last, input logic level, input string what);
        for (int s = first; s <= last; s++)
            if (readys[s] !== level) begin
                fail(times[s], what, $sformatf("%b", level), $sformatf("%b", readys[s]));
                return;
            end
    endtask

    // low from first, rising at rise and high to last
    task automatic expect_rise(input integer first, input integer rise, input integer last, input string what);
        if (rise < 0 || rise > last) begin
            fail(times[last], what, "a rise", "none");
            return;
        end
        expect_level(first, rise - 1, 1'b0, {"low until ", what});
        expect_level(rise, last, 1'b1, {"high from ", what});
    endtask

    task automatic cycles(input integer count);
        repeat (count) @(negedge clk);
        #2;
    endtask

    // after the falling edge that takes the sample before slot s, before the rising edge that starts slot s
    task automatic until_slot(input integer s);
        do begin
            @(negedge clk);
            #2;
        end while (slot != s);
    endtask

    // at the rising edge that starts slot s
    task automatic before_slot(input integer s);
        until_slot(s);
        @(posedge clk);
    endtask

    integer mark, last, rise, stop, resume, over, full, lowered;

    initial begin
        #1 en = 1'b0;

        // settled output at 9 V
        name = "settled";
        cases++;
        #109 en = 1'b1;
        mark = sample + 1;
        cycles(HOLD * FRAME);
        last = sample;
        rise = good_end(first_frame(mark, last));
        expect_rise(mark, rise, last, "the first good frame after start-up");

        // VIN from 0.9 to 0.5 V: the pump idles
        name = "downward step";
        cases++;
        @(posedge clk) #10 vin = 0.5;
        mark = sample + 1;
        cycles(HOLD * FRAME);
        last = sample;
        expect_level(mark - 1, mark - 1, 1'b1, "high before the step");
        stop = -1;
        for (int s = mark; s <= last && stop < 0; s++)
            if (runs[s] == IDLE) stop = s;
        if (stop < 0)
            fail(times[last], "idle run", $sformatf("%0d cycles with PEN low", IDLE), "none");
        else begin
            expect_level(mark, stop - 1, 1'b1, "high until the 16th cycle with PEN low");
            resume = -1;
            for (int s = stop; s <= last && resume < 0; s++)
                if (pens[s] === 1'b1) resume = s;
            if (resume < 0)
                fail(times[last], "regulation at 5 V", "PEN high again", "none");
            else
                expect_rise(stop, good_end(frames[resume]), last, "the first good frame after the idle run");
        end

        // EN low for three frames at 5 V
        name = "EN low";
        cases++;
        @(posedge clk) #12 en = 1'b0;
        mark = sample + 1;
        expect_level(mark - 1, mark - 1, 1'b1, "high before EN falls");
        #1 if (ready !== 1'b0) fail($realtime, "READY 1 ns after EN falls", "0", $sformatf("%b", ready));
        #(3 * FRAME * PERIOD - 1) en = 1'b1;
        cycles(HOLD * FRAME);
        last = sample;
        expect_rise(mark, good_end(first_frame(mark, last)), last, "the first good frame after EN rises");

        // VIN from 0.5 to 0.9 V: the pump runs in every cycle
        name = "upward step";
        cases++;
        @(posedge clk) #10 vin = 0.9;
        mark = sample + 1;
        cycles(HOLD * FRAME);
        last = sample;
        expect_level(mark - 1, mark - 1, 1'b1, "high before the step");
        full = -1;
        for (int f = frames[mark]; f <= frames[last]; f++)
            if (whole(f) && totals[frame_last[f]] == FRAME) full = f;
        if (full < 0) fail(times[last], "slew", "a frame of 32 enabled cycles", "none");
        over = first_over(mark, last);
        if (over < 0)
            fail(times[last], "slew", "a count over DMAX", "none");
        else begin
            expect_level(mark, over - 1, 1'b1, "high until the count exceeds DMAX");
            if (full >= 0) expect_level(over, frame_last[full], 1'b0, "low through the frames of 32 of 32");
            expect_rise(over, good_end(frames[over]), last, "the first good frame at 9 V");
        end

        // DMAX lowered at a frame boundary, raised again within a frame
        name = "DMAX";
        cases++;
        before_slot(FRAME - 1);
        dmax = LOWERED;
        lowered = frame + 1;
        mark = sample + 1;
        before_slot(FRAME / 2);
        before_slot(FRAME / 2);
        if (frame != lowered + 1)
            fail($realtime, "raise", $sformatf("within frame %0d", lowered + 1), $sformatf("within frame %0d", frame));
        dmax = NOMINAL;
        cycles(HOLD * FRAME / 2);
        last = sample;
        expect_level(frame_first[lowered - 1], mark, 1'b1, "high through the frame in progress");
        over = first_over(frame_first[lowered], frame_last[lowered]);
        if (frame_bound[lowered] != LOWERED)
            fail(times[frame_first[lowered]], "bound", $sformatf("%0d", LOWERED), $sformatf("%0d", frame_bound[lowered]));
        if (over < 0)
            fail(times[frame_last[lowered]], "lowered DMAX", "a count over it", "none");
        else begin
            expect_level(frame_first[lowered], over - 1, 1'b1, "high until the count exceeds the lowered DMAX");
            rise = good_end(lowered + 1);
            if (rise != frame_last[lowered + 2])
                fail(times[last], "rise after the raise", $sformatf("at %0.1f ns", times[frame_last[lowered + 2]]),
                     rise < 0 ? string'("none") : $sformatf("at %0.1f ns", times[rise]));
            expect_rise(over, rise, last, "the first whole frame after the raise");
        end

        // directed PEN, one cycle in three from EN's rise, under DMAX = 12
        name = "directed start";
        cases++;
        @(posedge clk) #12 en = 1'b0;
        directed = 1'b1;
        dmax = DIRECTED;
        cycles(2 * FRAME);
        step = 0;
        en = 1'b1;
        mark = sample + 1;
        cycles(3 * FRAME);
        last = sample;
        expect_level(mark + SYNC + FRAME - 1, last, 1'b1, "high within 32 cycles of EN's release by the synchroniser");

        // a burst of 14 enabled cycles in a row from slot 10 takes a frame over DMAX = 12
        name = "directed burst";
        cases++;
        until_slot(10);
        burst = BURST;
        mark = sample + 1;
        cycles(4 * FRAME);
        last = sample;
        over = first_over(mark, last);
        if (over < 0)
            fail(times[last], "burst", "a count over DMAX", "none");
        else if (!whole(frames[over] + 1))
            fail(times[last], "burst", "a whole frame after the one over DMAX", "none");
        else
            expect_rise(over, frame_last[frames[over] + 1], last, "the end of the first frame after the one over DMAX");

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
