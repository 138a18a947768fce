`timescale 1ns / 1ps

module taps_reset_tb;

    localparam int PERIOD = 1000;
    localparam int SETTLE = 20;

    logic       CLK = 1'bx;
    logic       RST_N = 1'bx;
    logic       D = 1'bx;
    wire        DOUT;
    wire  [3:0] TAP;
    wire  [3:0] TAPB;

    taps dut (.CLK(CLK), .RST_N(RST_N), .D(D), .DOUT(DOUT), .TAP(TAP), .TAPB(TAPB));

    // every output bit is sampled each nanosecond once reset has been asserted
    bit armed = 0;
    int unknown_outputs = 0;
    int samples = 0;

    always #1 begin
        if (armed) begin
            samples++;
            foreach (TAP[k]) begin
                if ($isunknown(TAP[k])) unknown_outputs++;
                if ($isunknown(TAPB[k])) unknown_outputs++;
            end
            if ($isunknown(DOUT)) unknown_outputs++;
            if ($isunknown({TAP, TAPB, DOUT}) && unknown_outputs <= 9)
                $display("unknown output at %0t ns: DOUT %b TAP %b TAPB %b", $time, DOUT, TAP, TAPB);
        end
    end

    int seed = 1801;

    initial begin
        // power-up with every input unknown
        #(3 * PERIOD);

        // reset with clock and data still unknown, then unknown edges on the clock
        RST_N = 1'b0;
        #SETTLE armed = 1;
        #(2 * PERIOD);
        repeat (4) begin
            #(PERIOD / 2) CLK = 1'b0;
            #(PERIOD / 2) CLK = 1'bx;
        end
        repeat (4) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'bz;
        end

        // known clock under reset with data unknown, then known data
        repeat (4) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
        end
        D = 1'b1;
        repeat (2) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
        end

        // release between edges and run with known inputs
        #(PERIOD / 4) CLK = 1'b1;
        #(PERIOD / 4) RST_N = 1'b1;
        repeat (200) begin
            #3 D = $random(seed);
            #(PERIOD / 2 - 3) CLK = 1'b0;
            #(PERIOD / 2) CLK = 1'b1;
        end

        // a second reset while running
        #(PERIOD / 4) RST_N = 1'b0;
        #(PERIOD / 4) CLK = 1'b0;
        #(PERIOD / 2) CLK = 1'b1;
        #(PERIOD / 4) RST_N = 1'b1;
        repeat (20) begin
            #3 D = $random(seed);
            #(PERIOD / 2 - 3) CLK = 1'b0;
            #(PERIOD / 2) CLK = 1'b1;
        end

        $display("reset test: %0d samples of 9 outputs", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
