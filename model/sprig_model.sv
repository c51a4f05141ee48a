`timescale 1ns / 1ps

// Real-number model of the regulation loop, one step a clock period. Every parameter can be set by a plusarg of its
// own name (+KI=0.21); the defaults are the design's nominal values, and the step bench sets each of them from its
// block runs at the corner.
module sprig_model (
    input  logic clk,
    input  logic en,
    input  real  vin,
    output logic pen,
    output logic trip,
    output real  vout,
    output real  vfb,
    output real  ui
);

    // charge balance, integrator and proportional path
    real KI = 0.2;
    real KP = 3.0;
    real OFFSET = 0.0;

    // decision and integral limit
    real VTH = 0.0;
    real DELAY = 1.5e-9;
    real LIMH = 0.05;
    real LIML = -0.05;
    real BLEED = 1.0 / 6.0;

    // pump, pumping in every cycle and after idle cycles
    real VOC = 25.0;
    real ROUT = 500e3;
    real VOCIDLE = 25.8;
    real ROUTIDLE = 485e3;
    real TPACKET = 32e-9;

    // load, divider and buffer
    real CL = 20e-12;
    real IL = 10e-6;
    real RDIV = 4.5e6;
    real RATIO = 0.1;
    real FBOFFSET = 0.0;
    real TAUFB = 10e-9;

    // starting state
    real VOUT0 = 0.0;
    real UI0 = 0.0;

    real updated, rise, period, error;
    logic decided, pumped;
    logic [1:0] sync;
    logic run;

    function automatic real given(input string name, input real nominal);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) value = nominal;
        return value;
    endfunction

    initial begin
        KI = given("KI", KI);
        KP = given("KP", KP);
        OFFSET = given("OFFSET", OFFSET);
        VTH = given("VTH", VTH);
        DELAY = given("DELAY", DELAY);
        LIMH = given("LIMH", LIMH);
        LIML = given("LIML", LIML);
        BLEED = given("BLEED", BLEED);
        VOC = given("VOC", VOC);
        ROUT = given("ROUT", ROUT);
        VOCIDLE = given("VOCIDLE", VOCIDLE);
        ROUTIDLE = given("ROUTIDLE", ROUTIDLE);
        TPACKET = given("TPACKET", TPACKET);
        CL = given("CL", CL);
        IL = given("IL", IL);
        RDIV = given("RDIV", RDIV);
        RATIO = given("RATIO", RATIO);
        FBOFFSET = given("FBOFFSET", FBOFFSET);
        TAUFB = given("TAUFB", TAUFB);
        VOUT0 = given("VOUT0", VOUT0);
        UI0 = given("UI0", UI0);
        vout = VOUT0;
        vfb = RATIO * VOUT0 + FBOFFSET;
        ui = UI0;
        pen = 1'b0;
        trip = 1'b0;
        pumped = 1'b0;
        sync = 2'b00;
        updated = 0.0;
        rise = -1.0;
        period = 50e-9;
    end

    // the load and the divider current discharge CL, and VFB follows the divider tap through the buffer's lag
    task automatic advance();
        real now, span, tau;
        now = $realtime * 1e-9;
        span = now - updated;
        tau = RDIV * CL;
        vout = (vout + IL * RDIV) * $exp(-span / tau) - IL * RDIV;
        if (vout < 0.0) vout = 0.0;
        vfb = RATIO * vout + FBOFFSET + (vfb - RATIO * vout - FBOFFSET) * $exp(-span / TAUFB);
        updated = now;
    endtask

    // RUN after two falling clock edges with EN high
    always @(negedge clk or negedge en)
        if (!en) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};

    assign run = sync[1];

    always @(negedge en) begin
        ui = 0.0;
        trip = 1'b0;
        pen <= 1'b0;
    end

    // decision at the rising edge, packet in the low half of the clock after it
    always @(posedge clk) begin
        advance();
        if (rise >= 0.0) period = $realtime * 1e-9 - rise;
        rise = $realtime * 1e-9;
        if (run) begin
            error = vin - vfb;
            if (trip) ui = ui * (1.0 - BLEED);
            else ui = ui + KI * (error - OFFSET);
            trip = ui > LIMH || ui < LIML;
            decided = ui + KP * error > VTH;
        end else begin
            ui = 0.0;
            trip = 1'b0;
            decided = 1'b0;
        end
        pen <= #(DELAY * 1e9) decided;
        #(TPACKET * 1e9);
        advance();
        if (decided && pumped) vout = vout + (VOC - vout) * period / (ROUT * CL);
        else if (decided) vout = vout + (VOCIDLE - vout) * period / (ROUTIDLE * CL);
        pumped = decided;
    end

endmodule
