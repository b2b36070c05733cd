// ---------------------------------------------------------------------------
// gumbal_lna_tb.sv    Self-checking testbench of the Gumbal LNA model
// ---------------------------------------------------------------------------
`timescale 1s / 1fs

module gumbal_lna_tb;

    localparam real    PI                 = 3.14159265358979323846;
    localparam real    BOLTZMANN          = 1.380649e-23;
    localparam real    T0                 = 290.0;
    localparam real    STEP               = 1.0e-12;
    localparam real    ENABLE_LOW_V       = 0.1;
    localparam integer ENABLE_LOW_SAMPLES = 2000;
    localparam real    SMALL_V            = 1.0e-3;
    localparam real    GAIN_WINDOW        = 20.0e-9;
    localparam real    GAIN_LIMIT_DB      = 0.01;
    localparam real    SWEEP_HZ           = 900.0e6;
    localparam integer SWEEP_PERIODS      = 9;
    localparam real    SWEEP_START_DBM    = -40.0;
    localparam real    SWEEP_STEP_DB      = 0.25;
    localparam real    SWEEP_STOP_DBM     = 10.0;
    localparam integer NOISE_SEED         = 11;
    localparam integer NOISE_SAMPLES      = 10000;
    localparam real    NOISE_LIMIT        = 0.1;

    // -----------------------------------------------------------------------
    // Model under test and the noise pair
    // -----------------------------------------------------------------------
    real        rfin, outp, outn;
    logic       en;
    logic [3:0] trim;

    gumbal_lna #(.STEP(STEP), .NOISE_ON(0)) dut (
        .RFIN(rfin), .OUTP(outp), .OUTN(outn), .EN(en), .TRIM(trim)
    );

    // Two instances on the same seed must give the same samples.
    real  quiet;
    real  first_outp, first_outn, second_outp, second_outn;
    logic noise_en;

    gumbal_lna #(.STEP(STEP), .SEED(NOISE_SEED), .NOISE_ON(1)) noise_first (
        .RFIN(quiet), .OUTP(first_outp), .OUTN(first_outn), .EN(noise_en), .TRIM(4'd8)
    );
    gumbal_lna #(.STEP(STEP), .SEED(NOISE_SEED), .NOISE_ON(1)) noise_second (
        .RFIN(quiet), .OUTP(second_outp), .OUTN(second_outn), .EN(noise_en), .TRIM(4'd8)
    );

    // -----------------------------------------------------------------------
    // Stimulus and measurement
    // -----------------------------------------------------------------------
    real    amplitude, frequency, radians_per_sample;
    real    gain_hz, source_gain, sweep_step_db;
    real    difference;
    int     sample;
    integer settle_steps;

    task set_tone(input real hz, input real volts);
        frequency          = hz;
        radians_per_sample = 2.0 * PI * hz * STEP;
        amplitude          = volts;
    endtask

    // Sample k of the model is taken at k STEP. The bench acts half a step
    // later, so it reads the outputs of sample k and drives RFIN for k + 1.
    task advance;
        #(STEP);
        sample     = sample + 1;
        difference = outp - outn;
        // A NaN or an infinity on either output leaves the difference non-finite
        if (difference * 0.0 != 0.0 && en === 1'b1)
            $fatal(1, "tb: output is not finite at %.3f ns (OUTP %g, OUTN %g)",
                   $realtime * 1.0e9, outp, outn);
        rfin = amplitude * $sin(radians_per_sample * (sample + 1));
    endtask

    task settle;
        repeat (settle_steps) advance();
    endtask

    // Amplitudes of OUTP - OUTN, OUTP and OUTN over a whole number of periods
    task measure(input integer periods, output real magnitude,
                 output real magnitude_p, output real magnitude_n);
        integer samples;
        real    phase, sum_cos, sum_sin, sum_cos_p, sum_sin_p, sum_cos_n, sum_sin_n;
        samples   = $rtoi(periods / (frequency * STEP) + 0.5);
        sum_cos   = 0.0;
        sum_sin   = 0.0;
        sum_cos_p = 0.0;
        sum_sin_p = 0.0;
        sum_cos_n = 0.0;
        sum_sin_n = 0.0;
        repeat (samples) begin
            advance();
            phase     = radians_per_sample * sample;
            sum_cos   = sum_cos + difference * $cos(phase);
            sum_sin   = sum_sin + difference * $sin(phase);
            sum_cos_p = sum_cos_p + outp * $cos(phase);
            sum_sin_p = sum_sin_p + outp * $sin(phase);
            sum_cos_n = sum_cos_n + outn * $cos(phase);
            sum_sin_n = sum_sin_n + outn * $sin(phase);
        end
        magnitude   = 2.0 / samples * $sqrt(sum_cos * sum_cos + sum_sin * sum_sin);
        magnitude_p = 2.0 / samples * $sqrt(sum_cos_p * sum_cos_p + sum_sin_p * sum_sin_p);
        magnitude_n = 2.0 / samples * $sqrt(sum_cos_n * sum_cos_n + sum_sin_n * sum_sin_n);
    endtask

    // -----------------------------------------------------------------------
    // Expected gain
    // -----------------------------------------------------------------------
    // a exp(-j w tau) / ((1 + j f/fd) (1 + j f/ff)) as real and imaginary parts
    task automatic path_response(input real gain, input real fd, input real ff, input real tau,
                                 input real f, output real real_part, output real imaginary_part);
        real magnitude, phase;
        magnitude = gain / $sqrt((1.0 + (f / fd) ** 2) * (1.0 + (f / ff) ** 2));
        phase     = -2.0 * PI * f * tau - $atan(f / fd) - $atan(f / ff);
        real_part      = magnitude * $cos(phase);
        imaginary_part = magnitude * $sin(phase);
    endtask

    // The model's table holds the delays after clamping, as the model uses them.
    task automatic expected_gain(input integer code, input real f, output real gain);
        real p_real, p_imaginary, n_real, n_imaginary;
        path_response(dut.a_p[code], dut.fd_p[code], dut.ff_p[code], dut.tau_p[code], f,
                      p_real, p_imaginary);
        path_response(dut.a_n[code], dut.fd_n[code], dut.ff_n[code], dut.tau_n[code], f,
                      n_real, n_imaginary);
        gain = $hypot(p_real - n_real, p_imaginary - n_imaginary);
    endtask

    // Twenty time constants of the slowest pole, and at least 1 ns
    function automatic integer settling;
        real slowest, duration;
        slowest = dut.fd_p[0];
        for (int code = 0; code < 16; code++) begin
            if (dut.fd_p[code] < slowest) slowest = dut.fd_p[code];
            if (dut.ff_p[code] < slowest) slowest = dut.ff_p[code];
            if (dut.fd_n[code] < slowest) slowest = dut.fd_n[code];
            if (dut.ff_n[code] < slowest) slowest = dut.ff_n[code];
        end
        duration = 20.0 / (2.0 * PI * slowest);
        if (duration < 1.0e-9)
            duration = 1.0e-9;
        return $rtoi(duration / STEP);
    endfunction

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    task check_enable_low;
        en = 1'b0;
        set_tone(gain_hz, ENABLE_LOW_V);
        repeat (ENABLE_LOW_SAMPLES) begin
            advance();
            if (outp != 0.0 || outn != 0.0)
                $fatal(1, "tb: output with EN low at %.3f ns (OUTP %g, OUTN %g)",
                       $realtime * 1.0e9, outp, outn);
        end
        $display("enable low: OUTP and OUTN 0.0 over %0d samples", ENABLE_LOW_SAMPLES);
    endtask

    task check_noise;
        real noise, sum, sum_squares, variance, expected;
        set_tone(gain_hz, 0.0);
        noise_en = 1'b1;
        advance();
        sum         = 0.0;
        sum_squares = 0.0;
        for (int index = 0; index < NOISE_SAMPLES; index++) begin
            advance();
            noise = noise_first.noise;
            if (noise != noise_second.noise || first_outp != second_outp || first_outn != second_outn)
                $fatal(1, "tb: two noise runs on seed %0d differ at sample %0d", NOISE_SEED, index);
            sum         = sum + noise;
            sum_squares = sum_squares + noise * noise;
        end
        noise_en = 1'b0;

        variance = sum_squares / NOISE_SAMPLES - (sum / NOISE_SAMPLES) ** 2;
        expected = (10.0 ** (noise_first.nf_db / 10.0) - 1.0) * 4.0 * BOLTZMANN * T0
                   * noise_first.rs_ohm * noise_first.h_in ** 2 / (2.0 * STEP);
        $display("noise variance = %.4e V^2, expected %.4e V^2", variance, expected);
        if (expected == 0.0 ? variance != 0.0
                            : (variance < (1.0 - NOISE_LIMIT) * expected
                               || variance > (1.0 + NOISE_LIMIT) * expected))
            $fatal(1, "tb: noise variance %.4e V^2 against %.4e V^2 expected", variance, expected);
    endtask

    task check_gains(input bit trim_unknown);
        real magnitude, magnitude_p, magnitude_n, expected, measured_db, expected_db;
        en = 1'b1;
        set_tone(gain_hz, SMALL_V);
        for (int code = 0; code < 16; code++) begin
            trim = code;
            if (trim_unknown) trim[0] = 1'bx;
            settle();
            measure($rtoi(gain_hz * GAIN_WINDOW + 0.5), magnitude, magnitude_p, magnitude_n);
            measured_db = 20.0 * $log10(magnitude / SMALL_V);
            expected_gain(code, gain_hz, expected);
            expected_db = 20.0 * $log10(expected);
            $display("gain code %0d = %.6f dB", code, measured_db);
            $display("imbalance code %0d = %.6f dB", code, 20.0 * $log10(magnitude_p / magnitude_n));
            if (!(measured_db - expected_db <= GAIN_LIMIT_DB && expected_db - measured_db <= GAIN_LIMIT_DB))
                $fatal(1, "tb: gain of code %0d is %.4f dB against %.4f dB expected",
                       code, measured_db, expected_db);
        end
    endtask

    task sweep_compression;
        real    level_dbm, last_dbm, magnitude, magnitude_p, magnitude_n;
        real    gain_db, small_db, drop_db, last_drop_db;
        integer levels;
        trim   = 4'd8;
        levels = $rtoi((SWEEP_STOP_DBM - SWEEP_START_DBM) / sweep_step_db + 0.5);
        last_dbm     = SWEEP_START_DBM;
        last_drop_db = 0.0;
        for (int level = 0; level <= levels; level++) begin
            level_dbm = SWEEP_START_DBM + level * sweep_step_db;
            set_tone(SWEEP_HZ, source_gain * $sqrt(8.0 * 50.0 * 10.0 ** ((level_dbm - 30.0) / 10.0)));
            settle();
            measure(SWEEP_PERIODS, magnitude, magnitude_p, magnitude_n);
            gain_db = 20.0 * $log10(magnitude / amplitude);
            if (level == 0)
                small_db = gain_db;
            drop_db = small_db - gain_db;
            if (drop_db > 1.0) begin
                $display("p1db = %.2f dBm",
                         last_dbm + (1.0 - last_drop_db) / (drop_db - last_drop_db) * sweep_step_db);
                return;
            end
            last_dbm     = level_dbm;
            last_drop_db = drop_db;
        end
        $fatal(1, "tb: gain has fallen by only %.3f dB at %.2f dBm", last_drop_db, last_dbm);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    initial begin
        rfin      = 0.0;
        quiet     = 0.0;
        en        = 1'b0;
        noise_en  = 1'b0;
        trim      = 4'd8;
        sample    = 0;
        set_tone(0.0, 0.0);
        if (!$value$plusargs("freq=%g", gain_hz))
            gain_hz = 2.45e9;
        if (!$value$plusargs("source_gain=%g", source_gain))
            source_gain = 0.5;
        if (!$value$plusargs("sweep_step_db=%g", sweep_step_db))
            sweep_step_db = SWEEP_STEP_DB;
        if (!(gain_hz > 0.0 && source_gain > 0.0 && sweep_step_db > 0.0))
            $fatal(1, "tb: +freq, +source_gain and +sweep_step_db must be positive");

        // Step off the sample grid by half a step, after the models have read
        // their file at time 0
        #(STEP / 2.0);
        settle_steps = settling();

        check_enable_low();
        check_noise();
        check_gains($test$plusargs("trim_x"));
        if (!$test$plusargs("skip_p1db"))
            sweep_compression();

        $display("tb: PASS");
        $finish;
    end

endmodule
