`timescale 1ns / 1fs

package model_support;

    localparam real PERIOD = 1000.0;
    localparam real PI = 3.14159265358979323846;

    function automatic bit known(string name);
        string names [0:21];
        names = '{"count", "amplitude", "frequency", "phase", "input_gain", "detuning", "quality",
                  "k0", "fast0", "fast1", "fast2", "fast3",
                  "fir_gain0", "fir_gain1", "fir_gain2", "fir_gain3",
                  "offset", "limit", "noise_rms", "jitter_rms", "seed", "release"};
        foreach (names[i])
            if (names[i] == name)
                return 1;
        return 0;
    endfunction

    function automatic string parameter_file();
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no parameter file, give +params=FILE");
        return path;
    endfunction

    // every line must be blank or one known name and one number, each name given once
    function automatic real setting(string name);
        string path, line, key, text, rest;
        integer fd, fields, found;
        real value, number;

        path = parameter_file();
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open %s", path);
        found = 0;
        while ($fgets(line, fd)) begin
            key = "";
            text = "";
            rest = "";
            fields = $sscanf(line, "%s %s %s", key, text, rest);
            if (fields <= 0)
                continue;
            if (fields != 2 || !known(key))
                $fatal(1, "%s: unreadable line '%s'", path, line);
            if (text == "inf")
                number = $bitstoreal(64'h7FF0_0000_0000_0000);
            else if (text == "-inf")
                number = $bitstoreal(64'hFFF0_0000_0000_0000);
            else if ($sscanf(text, "%f%s", number, rest) != 1)
                $fatal(1, "%s: '%s' is not a number", path, text);
            if (key == name) begin
                value = number;
                found = found + 1;
            end
        end
        $fclose(fd);
        if (found != 1)
            $fatal(1, "%s: %s given %0d times", path, name, found);
        return value;
    endfunction

    function automatic integer whole(string name, integer least);
        real value;
        value = setting(name);
        if (value != $floor(value) || value < least || value > 2147483647.0)
            $fatal(1, "%s must be a whole number of at least %0d, not %g", name, least, value);
        return $rtoi(value);
    endfunction

    // splitmix64 spreads a small seed over the xorshift state
    function automatic bit [63:0] seeded(integer seed, integer stream);
        bit [63:0] z;
        z = 64'(seed) * 64'd4 + 64'(stream) + 64'h9E37_79B9_7F4A_7C15;
        z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
        z = z ^ (z >> 31);
        return z == 0 ? 64'd1 : z;
    endfunction

    function automatic bit [63:0] xorshift(bit [63:0] s);
        s = s ^ (s << 13);
        s = s ^ (s >> 7);
        s = s ^ (s << 17);
        return s;
    endfunction

    // uniform on (0, 1], never zero so that the logarithm stays finite
    function automatic real uniform(bit [63:0] s);
        return (real'(s >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    // Box-Muller gives two draws from two uniforms, so every second call takes the spare
    task automatic gaussian(inout bit [63:0] s, inout bit ready, inout real spare, output real value);
        real radius, angle;
        if (ready) begin
            value = spare;
            ready = 0;
            return;
        end
        s = xorshift(s);
        radius = $sqrt(-2.0 * $ln(uniform(s)));
        s = xorshift(s);
        angle = 2.0 * PI * uniform(s);
        value = radius * $cos(angle);
        spare = radius * $sin(angle);
        ready = 1;
    endtask

endpackage


module giabandpassfir_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [3:0] TAP,
    output logic       D
);

    import model_support::*;

    real k0, offset, limit, input_gain, noise_rms;
    real fast [0:3];
    real fir [0:3];

    real w, a, wd;
    real tone_w, phase;
    real p1_re, p1_im, p2_re, p2_im;

    real step, phi11, phi12, phi21, phi22;
    real x1, x2, tone1, tone2, last, level, noise, y;

    bit [63:0] noise_state;
    bit noise_ready;
    real noise_spare, draw;

    function automatic real now();
        return $realtime / PERIOD;
    endfunction

    function automatic real fir_level(logic [3:0] taps);
        return (taps[0] ? fir[0] : -fir[0]) + (taps[1] ? fir[1] : -fir[1])
             + (taps[2] ? fir[2] : -fir[2]) + (taps[3] ? fir[3] : -fir[3]);
    endfunction

    // tone part of the particular solution, the real part of its phasor
    task automatic tone_at(real t);
        real angle, c, s;
        angle = tone_w * t + phase;
        c = $cos(angle);
        s = $sin(angle);
        tone1 = p1_re * c - p1_im * s;
        tone2 = p2_re * c - p2_im * s;
    endtask

    // Phi(dt) = exp(-a dt) [cos(wd dt) I + sin(wd dt)/wd (A + a I)]
    task automatic transition(real dt);
        real decay, c, s;
        decay = $exp(-a * dt);
        c = $cos(wd * dt);
        s = $sin(wd * dt) / wd;
        phi11 = decay * (c - a * s);
        phi12 = -decay * w * s;
        phi21 = decay * w * s;
        phi22 = decay * (c + a * s);
        step = dt;
    endtask

    task automatic start(real t);
        x1 = 0.0;
        x2 = 0.0;
        last = t;
        tone_at(t);
    endtask

    // exact step of dx/dt = A x + b (level - u) from last to t, with the level and noise held
    task automatic advance(real t);
        real dt, held, e1, e2;

        if (!RST_N) begin
            start(t);
            return;
        end
        dt = t - last;
        if (dt <= 0.0)
            return;
        if (dt != step)
            transition(dt);

        // the held drive has the particular solution (0, held)
        held = level - input_gain * noise;
        e1 = x1 - tone1;
        e2 = x2 - tone2 - held;
        tone_at(t);
        x1 = phi11 * e1 + phi12 * e2 + tone1;
        x2 = phi21 * e1 + phi22 * e2 + tone2 + held;

        // OTA outputs limited
        if (x1 > limit) x1 = limit;
        if (x1 < -limit) x1 = -limit;
        if (x2 > limit) x2 = limit;
        if (x2 < -limit) x2 = -limit;
        last = t;
    endtask

    initial begin
        real quality, amplitude, re, im, scale;

        k0 = setting("k0");
        offset = setting("offset");
        limit = setting("limit");
        input_gain = setting("input_gain");
        noise_rms = setting("noise_rms");
        for (int k = 0; k < 4; k++) begin
            fast[k] = setting($sformatf("fast%0d", k));
            fir[k] = setting($sformatf("fir_gain%0d", k)) * (k % 2 == 0 ? 0.25 : -0.25);
        end
        noise_state = seeded(whole("seed", 0), 2);
        noise_ready = 0;

        // resonator w = (pi/2)(1 + detuning) per T, damping w/Q
        quality = setting("quality");
        w = PI / 2.0 * (1.0 + setting("detuning"));
        a = w / (2.0 * quality);
        if (!(w > 0.0) || !(a * a < w * w))
            $fatal(1, "the resonator needs w > 0 and |Q| > 0.5");
        wd = $sqrt(w * w - a * a);
        transition(0.5);

        // tone phasor of (x1, x2): (j wi I - A)^-1 (-b) input_gain amplitude
        amplitude = setting("amplitude");
        tone_w = 2.0 * PI * setting("frequency");
        phase = setting("phase");
        re = w * w - tone_w * tone_w;
        im = 2.0 * a * tone_w;
        if (re * re + im * im < 1e-24)
            $fatal(1, "the tone sits on an undamped resonance");
        scale = input_gain * amplitude * w / (re * re + im * im);
        p1_re = -scale * tone_w * im;
        p1_im = -scale * tone_w * re;
        p2_re = -scale * w * re;
        p2_im = scale * w * im;

        noise = 0.0;
        start(now());
        level = fir_level(TAP);
    end

    // the states start from zero at the release edge
    always @(posedge RST_N) begin
        start(now());
        level = fir_level(TAP);
    end

    // the FIR DAC follows the register, which moves on the falling edge
    always @(TAP) begin
        advance(now());
        level = fir_level(TAP);
    end

    // comparator and fast path at node Y, then the noise held over the next cycle
    always @(posedge CLK) begin
        advance(now());
        if (RST_N && $isunknown(TAP))
            $fatal(1, "register taps unknown at %g", now());
        y = -(k0 * x1 + (TAP[0] ? fast[0] : -fast[0]) + (TAP[1] ? fast[1] : -fast[1])
              + (TAP[2] ? fast[2] : -fast[2]) + (TAP[3] ? fast[3] : -fast[3]));
        D = y + offset >= 0.0;
        if (noise_rms != 0.0) begin
            gaussian(noise_state, noise_ready, noise_spare, draw);
            noise = noise_rms * draw;
        end
    end

endmodule
