`timescale 1ns / 1fs

module giabandpassfir_bench;

    import model_support::*;

    logic       CLK;
    logic       RST_N;
    logic       D;
    logic       DOUT;
    logic [3:0] TAP;
    logic [3:0] TAPB;

    integer count, release_cycles, bits;
    real jitter_rms, shift, draw, jitter_spare;
    bit [63:0] jitter_state;
    bit jitter_ready;

    taps register (.CLK(CLK), .RST_N(RST_N), .D(D), .DOUT(DOUT), .TAP(TAP), .TAPB(TAPB));
    giabandpassfir_model loop (.CLK(CLK), .RST_N(RST_N), .TAP(TAP), .D(D));

    task automatic wait_until(real cycles);
        #(cycles * PERIOD - $realtime);
    endtask

    // one decision a cycle from the release edge on, taken at the falling edge as q0 takes it
    always @(negedge CLK) begin
        if (RST_N) begin
            if ($isunknown(D))
                $fatal(1, "comparator output unknown at %g", $realtime / PERIOD);
            $fdisplay(bits, "%0d", D ? 1 : -1);
        end
    end

    initial begin
        string path;

        count = whole("count", 1);
        release_cycles = whole("release", 1);
        jitter_rms = setting("jitter_rms");
        jitter_state = seeded(whole("seed", 0), 1);
        jitter_ready = 0;
        shift = 0.0;
        if (!$value$plusargs("bits=%s", path))
            $fatal(1, "no output file, give +bits=FILE");
        bits = $fopen(path, "w");
        if (bits == 0)
            $fatal(1, "cannot write %s", path);

        CLK = 0;
        RST_N = 0;
        for (int cycle = 0; cycle < release_cycles + count; cycle++) begin
            wait_until(cycle);

            // release before the edge, so the loop starts from rest at this instant
            if (cycle == release_cycles) begin
                RST_N = 1;
                #0;
            end
            CLK = 1;

            if (jitter_rms != 0.0) begin
                gaussian(jitter_state, jitter_ready, jitter_spare, draw);
                shift = jitter_rms * draw;
            end
            if (shift > 0.45 || shift < -0.45)
                $fatal(1, "falling edge moved by %g T", shift);
            wait_until(cycle + 0.5 + shift);
            CLK = 0;
        end

        wait_until(release_cycles + count);
        $fclose(bits);
        $finish;
    end

endmodule
