`timescale 1ns / 1ps

module taps_tb;

    localparam int PERIOD = 1000;
    localparam int DIRECTED = 64;
    localparam int RANDOM_CYCLES = 12000;

    logic       CLK = 1'b1;
    logic       RST_N;
    logic       D = 1'b0;
    wire        DOUT;
    wire  [3:0] TAP;
    wire  [3:0] TAPB;

    taps dut (.CLK(CLK), .RST_N(RST_N), .D(D), .DOUT(DOUT), .TAP(TAP), .TAPB(TAPB));

    // reference model, the bits taken at falling edges since the last reset
    bit   history [$];

    function automatic bit expected_bit(int age);
        return age < history.size() ? history[age] : 1'b0;
    endfunction

    always @(negedge RST_N) history.delete();

    always @(negedge CLK) begin
        if (RST_N === 1'b1) begin
            history.push_front(D);
            if (history.size() > 8) void'(history.pop_back());
        end
    end

    // checker
    int failures = 0;
    int checks = 0;
    int resets = 0;

    function automatic string output_name(int b);
        if (b == 0) return "DOUT";
        if (b < 5) return $sformatf("TAP[%0d]", b - 1);
        return $sformatf("TAPB[%0d]", b - 5);
    endfunction

    task automatic check(string when);
        logic [8:0] expected, seen;
        expected[0] = expected_bit(0);
        for (int k = 0; k < 4; k++) begin
            expected[1 + k] = expected_bit(2 * k + 1);
            expected[5 + k] = !expected_bit(2 * k + 1);
        end
        seen = {TAPB, TAP, DOUT};
        checks++;
        for (int b = 0; b < 9; b++) begin
            if (seen[b] !== expected[b]) begin
                failures++;
                if (failures <= 10)
                    $display("mismatch at %0t ns (%s): %s is %b, expected %b", $time, when, output_name(b),
                             seen[b], expected[b]);
            end
        end
    endtask

    // clock and checks, each cycle starting on a rising edge
    int cycle = 0;
    bit done = 0;

    initial begin
        while (!done) begin
            CLK = 1'b1;
            #480 check("before falling edge");
            #20 CLK = 1'b0;
            #100 check("after falling edge");
            #380 check("before rising edge");
            #20 cycle++;
        end
    end

    // D changes 3 ns after the rising edge, as the comparator's output does
    int seed = 20261;

    function automatic bit pattern(int n);
        case (n / DIRECTED)
            0: return 1'b0;
            1: return 1'b1;
            2: return n[0];
            3: return n[1];
            4: return n % DIRECTED == 17;
            5: return n % DIRECTED != 17;
            6: return n[2];
            default: return $random(seed);
        endcase
    endfunction

    initial begin
        forever begin
            @(posedge CLK);
            #3 D = pattern(cycle);
        end
    end

    // resets in mid-stream, asserted on an edge or between edges. Release stays at
    // least 100 ns from a falling edge, where recovery and removal would be broken.
    int reset_seed = 7;

    function automatic int quiet_offset();
        int pick = $unsigned($random(reset_seed)) % 560;
        return pick < 280 ? 100 + pick : 650 + pick - 280;
    endfunction

    task automatic pulse_reset(int assert_offset);
        @(posedge CLK);
        #(assert_offset) RST_N = 1'b0;
        resets++;
        #30 check("in reset");
        repeat ($unsigned($random(reset_seed)) % 3) @(posedge CLK);
        @(posedge CLK);
        #(quiet_offset()) RST_N = 1'b1;
    endtask

    initial begin
        #1 RST_N = 1'b0;
        #(2 * PERIOD + 249) RST_N = 1'b1;
        while (cycle < 8 * DIRECTED + 40) @(posedge CLK);
        pulse_reset(500);
        repeat (20) @(posedge CLK);
        pulse_reset(0);
        repeat (20) @(posedge CLK);
        pulse_reset(200);
        forever begin
            repeat (10 + $unsigned($random(reset_seed)) % 90) @(posedge CLK);
            pulse_reset(quiet_offset());
        end
    end

    initial begin
        wait (cycle == 8 * DIRECTED + RANDOM_CYCLES);
        done = 1;
        $display("register bench: %0d checks over %0d cycles with %0d resets", checks, cycle, resets);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
