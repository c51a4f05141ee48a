// READY flag of the regulated output. Every register runs on the falling edge of CLK, where PEN is stable between
// the decision at the rising edge and the clock gate's latch. EN low clears everything at once, and its release
// passes two flops first, since EN is asynchronous to CLK.
module sprig_ready (
    input  logic       clk,
    input  logic       en,
    input  logic       pen,
    input  logic [4:0] dmax,
    output logic       ready
);

    localparam int FRAME = 32;
    localparam int IDLE = 16;

    logic       run_meta, run;
    logic [4:0] cycle;
    logic [5:0] count;
    logic [4:0] idle;
    logic [4:0] bound;
    logic       spoiled;

    logic [5:0] count_next;
    logic [4:0] idle_next;
    logic       over, stopped, last, frame_good;

    // release of EN
    always_ff @(negedge clk or negedge en)
        if (!en) {run, run_meta} <= 2'b00;
        else {run, run_meta} <= {run_meta, 1'b1};

    assign count_next = count + {5'd0, pen};
    assign idle_next = pen ? 5'd0 : (idle == IDLE[4:0] ? idle : idle + 5'd1);
    assign over = count_next > {1'b0, bound};
    assign stopped = idle_next == IDLE[4:0];
    assign last = cycle == 5'(FRAME - 1);
    assign frame_good = !spoiled && !over && !stopped && count_next != 6'd0;

    // frame count and idle run; READY rises at the end of a frame with 1 to DMAX enabled cycles and no idle stop
    always_ff @(negedge clk or negedge en)
        if (!en) begin
            cycle <= '0;
            count <= '0;
            idle <= '0;
            bound <= '0;
            spoiled <= 1'b1;
            ready <= 1'b0;
        end else if (!run) begin
            cycle <= '0;
            count <= '0;
            idle <= '0;
            bound <= dmax;
            spoiled <= 1'b0;
            ready <= 1'b0;
        end else begin
            idle <= idle_next;
            if (over || stopped) ready <= 1'b0;
            if (last) begin
                cycle <= '0;
                count <= '0;
                bound <= dmax;
                spoiled <= 1'b0;
                if (frame_good) ready <= 1'b1;
            end else begin
                cycle <= cycle + 5'd1;
                count <= count_next;
                spoiled <= spoiled || over || stopped;
            end
        end

endmodule
