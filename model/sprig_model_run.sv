`timescale 1ns / 1ps

// One run of the model: CLK rising at 25 ns and every 50 ns after, EN high from the start, VIN stepped from VIN0 to
// VIN1 at TSTEP, every change of VOUT or PEN written to TRACE as time, VOUT, PEN, VIN and the integral state.
module sprig_model_run;

    real vin0 = 0.78, vin1 = 0.78, step = 1.0, stop = 10e-6;
    string trace = "model.trace";
    integer file;

    logic clk = 1'b0, en = 1'b1;
    real vin;
    logic pen, trip;
    real vout, vfb, ui;

    sprig_model loop (.clk, .en, .vin, .pen, .trip, .vout, .vfb, .ui);

    initial begin
        void'($value$plusargs("VIN0=%f", vin0));
        vin1 = vin0;
        void'($value$plusargs("VIN1=%f", vin1));
        void'($value$plusargs("TSTEP=%f", step));
        void'($value$plusargs("TSTOP=%f", stop));
        void'($value$plusargs("TRACE=%s", trace));
        vin = vin0;
        file = $fopen(trace, "w");
        if (file == 0) $fatal(1, "can't write %s", trace);
        #(step * 1e9) vin = vin1;
    end

    initial begin
        #25 clk = 1'b1;
        forever #25 clk = ~clk;
    end

    always @(vout or pen)
        $fwrite(file, "%.6e %.6f %0d %.6f %.6e %0d\n", $realtime * 1e-9, vout, pen, vin, ui, trip);

    initial begin
        #(stop * 1e9);
        $fclose(file);
        $finish;
    end

endmodule
