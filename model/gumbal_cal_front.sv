// ---------------------------------------------------------------------------
// gumbal_cal_front.sv    Calibration detector and comparator model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module gumbal_cal_front #(
    parameter real FREQUENCY_HZ = 2.45e9,
    parameter real NOMINAL_DBM  = -25.0,
    parameter real SOURCE_GAIN  = 0.5,
    parameter real SLOPE_MV_DB  = 40.0,
    parameter real TAU_NS       = 50.0,
    parameter real COUPLING     = 0.1,
    parameter real V0           = 0.5,
    parameter real DEC_DELAY_NS = 2.0
) (
    input  logic [3:0] CODE,
    input  logic       HALF,
    input  logic       DET_EN,
    input  logic       SELP,
    input  logic       SELN,
    input  logic       SAMPP,
    input  logic       SAMPN,
    input  logic       STROBE,
    input  logic       TONE,
    input  real        TONE_DBM,
    input  real        OFFSET_MV,
    output logic       DEC
);

    localparam real PI       = 3.14159265358979323846;
    localparam real SOURCE_R = 50.0;
    localparam int  PHASES   = 256;

    // -----------------------------------------------------------------------
    // Table of path gains at FREQUENCY_HZ
    // -----------------------------------------------------------------------
    real gain_p [0:15];
    real gain_n [0:15];
    real x_sat;
    bit  limited;
    bit  [15:0] row_set;

    string file_name;
    int    line_number;

    task automatic reject(input string reason);
        $fatal(1, "gumbal_cal_front: %s line %0d: %s", file_name, line_number, reason);
    endtask

    function automatic real path_gain(input real gain, input real fd, input real ff);
        return (gain < 0.0 ? -gain : gain)
               / $sqrt((1.0 + (FREQUENCY_HZ / fd) ** 2) * (1.0 + (FREQUENCY_HZ / ff) ** 2));
    endfunction

    task automatic clear_table;
        for (int code = 0; code < 16; code++) begin
            gain_p[code] = 0.0;
            gain_n[code] = 0.0;
        end
        row_set = 16'b0;
        limited = 1'b0;
        x_sat   = 0.0;
    endtask

    // Gains in dB from RFIN to OUTP and OUTN for one code, half segment off,
    // with no limiter
    task automatic set_row(input int code, input real gain_p_db, input real gain_n_db);
        if (code < 0 || code > 15)
            $fatal(1, "gumbal_cal_front: code %0d is out of range", code);
        gain_p[code]  = 10.0 ** (gain_p_db / 20.0);
        gain_n[code]  = 10.0 ** (gain_n_db / 20.0);
        row_set[code] = 1'b1;
        refresh();
    endtask

    // Reads a gumbal_lna.par file as model/bench.tcl writes it.
    task automatic read_table(input string path);
        integer fd, count, code;
        string  line, name, rest;
        real    a_p, fd_p, ff_p, tau_p, a_n, fd_n, ff_n, tau_n, value;

        clear_table();
        file_name   = path;
        line_number = 0;
        fd = $fopen(path, "r");
        if (fd == 0)
            reject("cannot open the table");

        while ($fgets(line, fd) > 0) begin
            line_number++;
            name = "";
            void'($sscanf(line, "%s", name));
            if (name == "" || name[0] == "#")
                continue;

            if (name == "code") begin
                rest  = "";
                count = $sscanf(line, " code %d a_p %f fd_p %f ff_p %f tau_p %f a_n %f fd_n %f ff_n %f tau_n %f %s",
                                code, a_p, fd_p, ff_p, tau_p, a_n, fd_n, ff_n, tau_n, rest);
                if (count != 9)
                    reject("cannot parse the code row");
                if (code < 0 || code > 15)
                    reject($sformatf("code %0d is out of range", code));
                if (row_set[code])
                    reject($sformatf("code %0d is given twice", code));
                if (!(fd_p > 0.0 && ff_p > 0.0 && fd_n > 0.0 && ff_n > 0.0))
                    reject($sformatf("a pole of code %0d is not positive", code));
                if (a_p == 0.0 || a_n == 0.0)
                    reject($sformatf("a gain of code %0d is zero", code));
                gain_p[code]  = path_gain(a_p, fd_p, ff_p);
                gain_n[code]  = path_gain(a_n, fd_n, ff_n);
                row_set[code] = 1'b1;
            end else if (name == "nf_db" || name == "rs_ohm" || name == "h_in" || name == "x_sat_v") begin
                rest  = "";
                count = $sscanf(line, "%s %f %s", name, value, rest);
                if (count != 2)
                    reject($sformatf("cannot parse the value of %s", name));
                if (name == "x_sat_v") begin
                    if (!(value > 0.0))
                        reject("x_sat_v is not positive");
                    x_sat   = value;
                    limited = 1'b1;
                end
            end else begin
                reject($sformatf("unknown name '%s'", name));
            end
        end
        $fclose(fd);

        if (row_set != 16'hffff)
            reject("the table lacks a code");
        if (!limited)
            reject("x_sat_v is missing");
        refresh();
    endtask

    // -----------------------------------------------------------------------
    // Output amplitudes
    // -----------------------------------------------------------------------
    // Fundamental of x_sat tanh(x / x_sat) for a sine of the given amplitude
    function automatic real limiter_fundamental(input real amplitude);
        real sum, angle;
        if (!limited)
            return amplitude;
        sum = 0.0;
        for (int phase = 0; phase < PHASES; phase++) begin
            angle = 2.0 * PI * (phase + 0.5) / PHASES;
            sum   = sum + x_sat * $tanh(amplitude * $sin(angle) / x_sat) * $sin(angle);
        end
        return 2.0 * sum / PHASES;
    endfunction

    // RFIN amplitude for an available power, as gumbal_lna_tb.sv drives it
    function automatic real rfin_amplitude(input real power_dbm);
        return SOURCE_GAIN * $sqrt(8.0 * SOURCE_R * 10.0 ** ((power_dbm - 30.0) / 10.0));
    endfunction

    function automatic real row_gain(input bit outp, input int code);
        return outp ? gain_p[code] : gain_n[code];
    endfunction

    // With the half segment on, a code sits half a step above its row,
    // halfway in dB to the next row, or past the last row by half its step.
    function automatic real code_gain(input bit outp, input int code, input bit half);
        if (!half)
            return row_gain(outp, code);
        if (code < 15)
            return $sqrt(row_gain(outp, code) * row_gain(outp, code + 1));
        return row_gain(outp, 15) * $sqrt(row_gain(outp, 15) / row_gain(outp, 14));
    endfunction

    // OUTP over OUTN in dB of a code with the half segment on or off
    function automatic real imbalance_db(input int code, input bit half);
        return 20.0 * $log10(code_gain(1'b1, code, half) / code_gain(1'b0, code, half));
    endfunction

    // -----------------------------------------------------------------------
    // Detector, sampling and comparator
    // -----------------------------------------------------------------------
    real detector_gain;
    real target, sample_p, sample_n;
    real last_time;
    bit  tracking_p, tracking_n, enabled;

    // The detector gain is set from the table each time DET_EN rises, so that
    // the slope at the nominal amplitude (code 8, half segment on) is
    // SLOPE_MV_DB whatever table is loaded.
    task automatic set_detector_gain;
        real nominal;
        if (row_set != 16'hffff)
            $fatal(1, "gumbal_cal_front: DET_EN rose with no table loaded");
        nominal = limiter_fundamental(rfin_amplitude(NOMINAL_DBM))
                  * $sqrt(code_gain(1'b1, 8, 1'b1) * code_gain(1'b0, 8, 1'b1));
        detector_gain = SLOPE_MV_DB * 1.0e-3 / (nominal * nominal * $ln(10.0) / 10.0);
    endtask

    // Sample difference VSP - VSN of a trial row in mV, before the offset,
    // with the detector gain that a calibration would set and the share
    // that the comparator's coupling leaves
    function automatic real trial_difference_mv(input int row);
        real nominal, gain, level, amplitude_p, amplitude_n;
        nominal     = limiter_fundamental(rfin_amplitude(NOMINAL_DBM))
                      * $sqrt(code_gain(1'b1, 8, 1'b1) * code_gain(1'b0, 8, 1'b1));
        gain        = SLOPE_MV_DB * 1.0e-3 / (nominal * nominal * $ln(10.0) / 10.0);
        level       = limiter_fundamental(rfin_amplitude(TONE_DBM));
        amplitude_p = level * code_gain(1'b1, row, 1'b0);
        amplitude_n = level * code_gain(1'b0, row, 1'b0);
        return (1.0 - COUPLING) * 1.0e3 * gain
               * (amplitude_p * amplitude_p - amplitude_n * amplitude_n);
    endfunction

    // Icarus 13 finds a concatenation unknown under $isunknown even when every
    // bit is known, so unknown inputs are found by the reduction XOR.
    function automatic real detector_output;
        real amplitude, path;
        if (!enabled || (^{CODE, HALF, SELP, SELN, TONE}) === 1'bx || (SELP && SELN) || !TONE)
            return V0;

        // With neither input selected the detector gate holds its level, and
        // so does the output.
        if (!SELP && !SELN)
            return target;
        path      = code_gain(SELP, CODE, HALF);
        amplitude = limiter_fundamental(rfin_amplitude(TONE_DBM)) * path;
        return V0 + detector_gain * amplitude * amplitude;
    endfunction

    // Each sample moves towards the detector output by a first-order step
    // over the time since the last event, then the new output is taken.
    // Power-down clamps both samples to V0, so that a calibration with no
    // tone compares two equal samples.
    // A held sample follows a fraction COUPLING of the other's move, which
    // the comparator's input pair carries across.
    task automatic refresh;
        real fraction, move_p, move_n;
        fraction = 1.0 - $exp(-($realtime - last_time) / TAU_NS);
        move_p   = tracking_p ? (target - sample_p) * fraction : 0.0;
        move_n   = tracking_n ? (target - sample_n) * fraction : 0.0;
        sample_p = sample_p + move_p + (tracking_p ? 0.0 : COUPLING * move_n);
        sample_n = sample_n + move_n + (tracking_n ? 0.0 : COUPLING * move_p);
        last_time = $realtime;

        if (DET_EN === 1'b1 && !enabled)
            set_detector_gain();
        enabled = (DET_EN === 1'b1);
        if (!enabled) begin
            sample_p = V0;
            sample_n = V0;
        end
        tracking_p = (SAMPP === 1'b1);
        tracking_n = (SAMPN === 1'b1);
        target     = detector_output();
    endtask

    initial begin
        clear_table();
        detector_gain = 0.0;
        sample_p      = V0;
        sample_n      = V0;
        target        = V0;
        last_time     = 0.0;
        tracking_p    = 1'b0;
        tracking_n    = 1'b0;
        enabled       = 1'b0;
        DEC           = 1'b0;
    end

    always @(CODE, HALF, DET_EN, SELP, SELN, SAMPP, SAMPN, TONE, TONE_DBM)
        refresh();

    // The set-reset output stage keeps the decision until the next strobe.
    always @(posedge STROBE) begin
        refresh();
        DEC <= #(DEC_DELAY_NS) (sample_p - sample_n + OFFSET_MV * 1.0e-3 > 0.0);
    end

endmodule
