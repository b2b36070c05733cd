// ---------------------------------------------------------------------------
// gumbal_lna.sv    Real-number model of the Gumbal balun LNA
// ---------------------------------------------------------------------------
`timescale 1s / 1fs

module gumbal_lna #(
    parameter string  PARAM_FILE = "gumbal_lna.par",
    parameter real    STEP       = 1.0e-12,
    parameter integer SEED       = 1,
    parameter bit     NOISE_ON   = 1
) (
    input  real        RFIN,
    output real        OUTP,
    output real        OUTN,
    input  logic       EN,
    input  logic [3:0] TRIM
);

    localparam real    PI        = 3.14159265358979323846;
    localparam real    BOLTZMANN = 1.380649e-23;
    localparam real    T0        = 290.0;
    localparam int     HISTORY   = 64;
    localparam int     WRAP      = HISTORY - 1;

    // -----------------------------------------------------------------------
    // Parameter table
    // -----------------------------------------------------------------------
    real nf_db, rs_ohm, h_in, x_sat_v;

    real a_p   [0:15];
    real fd_p  [0:15];
    real ff_p  [0:15];
    real tau_p [0:15];
    real a_n   [0:15];
    real fd_n  [0:15];
    real ff_n  [0:15];
    real tau_n [0:15];

    // Derived per code
    real    drain_coef_p    [0:15];
    real    follower_coef_p [0:15];
    integer delay_whole_p   [0:15];
    real    delay_part_p    [0:15];
    real    drain_coef_n    [0:15];
    real    follower_coef_n [0:15];
    integer delay_whole_n   [0:15];
    real    delay_part_n    [0:15];

    real noise_sigma;

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------
    real    history [0:HISTORY-1];
    int     newest;
    real    input_p, drain_p, follower_p;
    real    input_n, drain_n, follower_n;
    real    noise;
    integer seed;
    bit     enabled, unknown, outputs_unknown;

    // Row in use
    int     row_code;
    real    gain_p, drain_step_p, follower_step_p, part_p;
    real    gain_n, drain_step_n, follower_step_n, part_n;
    int     whole_p, whole_n;

    // -----------------------------------------------------------------------
    // Parameter file reader
    // -----------------------------------------------------------------------
    string     file_name;
    string     line;
    integer    line_number;
    integer    cursor;
    bit [3:0]  scalar_seen;
    bit [15:0] row_seen;

    task automatic reject(input string reason);
        if (line_number > 0)
            $fatal(1, "gumbal_lna: %s line %0d: %s", file_name, line_number, reason);
        else
            $fatal(1, "gumbal_lna: %s: %s", file_name, reason);
    endtask

    // $sscanf does not tell how far it read, so the word is looked up again
    // in the line to move the cursor past it.
    task automatic next_word(output string word);
        if ($sscanf(line.substr(cursor, line.len() - 1), "%s", word) != 1)
            word = "";
        while (word != "" && line.substr(cursor, cursor + word.len() - 1) != word)
            cursor++;
        cursor += word.len();
    endtask

    // Icarus scans a number with no digit ahead of its exponent (".", "-.e3")
    // as zero, so such text is refused here.
    function automatic bit has_mantissa(input string text);
        for (int index = 0; index < text.len() && text[index] != "e" && text[index] != "E"; index++)
            if (text[index] >= "0" && text[index] <= "9")
                return 1;
        return 0;
    endfunction

    task automatic read_value(input string name, output real value);
        string text, rest;
        next_word(text);
        if (text == "")
            reject($sformatf("no value for %s", name));
        if ($sscanf(text, "%f%s", value, rest) != 1 || !has_mantissa(text))
            reject($sformatf("cannot parse value '%s' of %s", text, name));
        if (value - value != 0.0)
            reject($sformatf("value '%s' of %s is not a finite number", text, name));
    endtask

    task automatic read_scalar(input string name);
        string  extra;
        real    value;
        integer index;

        index = (name == "nf_db")   ? 0 :
                (name == "rs_ohm")  ? 1 :
                (name == "h_in")    ? 2 :
                (name == "x_sat_v") ? 3 : -1;
        if (index < 0)
            reject($sformatf("unknown name '%s'", name));
        if (scalar_seen[index])
            reject($sformatf("%s is given twice", name));
        scalar_seen[index] = 1'b1;

        read_value(name, value);
        next_word(extra);
        if (extra != "")
            reject($sformatf("cannot parse '%s' after %s", extra, name));

        case (index)
            0: nf_db   = value;
            1: rs_ohm  = value;
            2: h_in    = value;
            3: x_sat_v = value;
        endcase
    endtask

    task automatic read_row;
        string    text, rest, key;
        real      value;
        integer   code, index;
        bit [7:0] key_seen;

        // Icarus %d also takes x, z and underscores, so the code must print
        // back as the text it came from, with or without a leading zero.
        next_word(text);
        if ($sscanf(text, "%d%s", code, rest) != 1 || $isunknown(code) || code < 0
                || (text != $sformatf("%0d", code) && text != $sformatf("%02d", code)))
            reject($sformatf("cannot parse code number '%s'", text));
        if (code > 15)
            reject($sformatf("code %0d is out of range", code));
        if (row_seen[code])
            reject($sformatf("code %0d is given twice", code));
        row_seen[code] = 1'b1;

        key_seen = 8'b0;
        next_word(key);
        while (key != "") begin
            index = (key == "a_p")   ? 0 :
                    (key == "fd_p")  ? 1 :
                    (key == "ff_p")  ? 2 :
                    (key == "tau_p") ? 3 :
                    (key == "a_n")   ? 4 :
                    (key == "fd_n")  ? 5 :
                    (key == "ff_n")  ? 6 :
                    (key == "tau_n") ? 7 : -1;
            if (index < 0)
                reject($sformatf("unknown name '%s' in code %0d", key, code));
            if (key_seen[index])
                reject($sformatf("%s is given twice in code %0d", key, code));
            key_seen[index] = 1'b1;

            read_value(key, value);
            case (index)
                0: a_p[code]   = value;
                1: fd_p[code]  = value;
                2: ff_p[code]  = value;
                3: tau_p[code] = value;
                4: a_n[code]   = value;
                5: fd_n[code]  = value;
                6: ff_n[code]  = value;
                7: tau_n[code] = value;
            endcase
            next_word(key);
        end
        if (key_seen != 8'hff)
            reject($sformatf("code %0d lacks one of a_p fd_p ff_p tau_p a_n fd_n ff_n tau_n", code));
    endtask

    task automatic read_parameters;
        integer fd;
        string  name;

        file_name = PARAM_FILE;
        void'($value$plusargs("gumbal_lna_params=%s", file_name));
        line_number = 0;
        fd = $fopen(file_name, "r");
        if (fd == 0)
            reject("cannot open the parameter file");

        scalar_seen = 4'b0;
        row_seen    = 16'b0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            cursor = 0;
            next_word(name);
            if (name == "code")
                read_row();
            else if (name != "" && name[0] != "#")
                read_scalar(name);
        end
        $fclose(fd);
        line_number = 0;

        if (!scalar_seen[0]) reject("nf_db is missing");
        if (!scalar_seen[1]) reject("rs_ohm is missing");
        if (!scalar_seen[2]) reject("h_in is missing");
        if (!scalar_seen[3]) reject("x_sat_v is missing");
        for (int code = 0; code < 16; code++)
            if (!row_seen[code])
                reject($sformatf("code %0d is missing", code));
    endtask

    // -----------------------------------------------------------------------
    // Limits and derived values
    // -----------------------------------------------------------------------
    // Poles by bilinear first-order sections, delays by linear interpolation
    function automatic real pole_coefficient(input real pole_hz);
        real omega_step;
        omega_step = 2.0 * PI * pole_hz * STEP;
        return omega_step / (2.0 + omega_step);
    endfunction

    task automatic derive;
        real delay_steps;

        if (nf_db < 0.0)    reject($sformatf("nf_db %g is negative", nf_db));
        if (rs_ohm <= 0.0)  reject($sformatf("rs_ohm %g is not positive", rs_ohm));
        if (h_in < 0.0)     reject($sformatf("h_in %g is negative", h_in));
        if (x_sat_v <= 0.0) reject($sformatf("x_sat_v %g is not positive", x_sat_v));

        for (int code = 0; code < 16; code++) begin
            if (fd_p[code] <= 0.0 || ff_p[code] <= 0.0 || fd_n[code] <= 0.0 || ff_n[code] <= 0.0)
                reject($sformatf("a pole of code %0d is not positive", code));

            // Clamp a negative delay to zero, since the model cannot look ahead.
            if (tau_p[code] < 0.0) tau_p[code] = 0.0;
            if (tau_n[code] < 0.0) tau_n[code] = 0.0;
            if (tau_p[code] > (HISTORY - 2) * STEP || tau_n[code] > (HISTORY - 2) * STEP)
                reject($sformatf("a delay of code %0d is longer than %0d steps", code, HISTORY - 2));

            drain_coef_p[code]    = pole_coefficient(fd_p[code]);
            follower_coef_p[code] = pole_coefficient(ff_p[code]);
            delay_steps           = tau_p[code] / STEP;
            delay_whole_p[code]   = $rtoi(delay_steps);
            delay_part_p[code]    = delay_steps - delay_whole_p[code];

            drain_coef_n[code]    = pole_coefficient(fd_n[code]);
            follower_coef_n[code] = pole_coefficient(ff_n[code]);
            delay_steps           = tau_n[code] / STEP;
            delay_whole_n[code]   = $rtoi(delay_steps);
            delay_part_n[code]    = delay_steps - delay_whole_n[code];
        end

        noise_sigma = $sqrt((10.0 ** (nf_db / 10.0) - 1.0) * 4.0 * BOLTZMANN * T0 * rs_ohm)
                      * h_in * $sqrt(1.0 / (2.0 * STEP));
    endtask

    // -----------------------------------------------------------------------
    // Signal path
    // -----------------------------------------------------------------------
    function real gaussian;
        real first, second;
        first  = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        second = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    task clear;
        for (int index = 0; index < HISTORY; index++)
            history[index] = 0.0;
        newest     = 0;
        input_p    = 0.0;
        drain_p    = 0.0;
        follower_p = 0.0;
        input_n    = 0.0;
        drain_n    = 0.0;
        follower_n = 0.0;
        noise      = 0.0;
        row_code   = -1;
    endtask

    // The row in use is copied out of the table on a code change, because
    // array reads are slow in the simulator. A clear sets row_code to -1,
    // so the first sample after it loads a row.
    task load_row(input int code);
        row_code        = code;
        gain_p          = a_p[code];
        drain_step_p    = drain_coef_p[code];
        follower_step_p = follower_coef_p[code];
        whole_p         = delay_whole_p[code];
        part_p          = delay_part_p[code];
        gain_n          = a_n[code];
        drain_step_n    = drain_coef_n[code];
        follower_step_n = follower_coef_n[code];
        whole_n         = delay_whole_n[code];
        part_n          = delay_part_n[code];
    endtask

    // Each pole section is y[k] = y[k-1] + c (x[k] + x[k-1] - 2 y[k-1]).
    task advance;
        real near, path_input, drain;

        if (TRIM != row_code)
            load_row(TRIM);

        // u = x_sat tanh((RFIN + n) / x_sat)
        if (NOISE_ON)
            noise = noise_sigma * gaussian();
        newest = (newest + 1) & WRAP;
        history[newest] = x_sat_v * $tanh((RFIN + noise) / x_sat_v);

        // OUTP = a_p exp(-s tau_p) / ((1 + s / 2 pi fd_p) (1 + s / 2 pi ff_p)) u
        near       = history[(newest - whole_p) & WRAP];
        path_input = near + part_p * (history[(newest - whole_p - 1) & WRAP] - near);
        drain      = drain_p + drain_step_p * (path_input + input_p - 2.0 * drain_p);
        follower_p = follower_p + follower_step_p * (drain + drain_p - 2.0 * follower_p);
        input_p    = path_input;
        drain_p    = drain;
        OUTP       = gain_p * follower_p;

        // OUTN = a_n exp(-s tau_n) / ((1 + s / 2 pi fd_n) (1 + s / 2 pi ff_n)) u
        near       = history[(newest - whole_n) & WRAP];
        path_input = near + part_n * (history[(newest - whole_n - 1) & WRAP] - near);
        drain      = drain_n + drain_step_n * (path_input + input_n - 2.0 * drain_n);
        follower_n = follower_n + follower_step_n * (drain + drain_n - 2.0 * follower_n);
        input_n    = path_input;
        drain_n    = drain;
        OUTN       = gain_n * follower_n;
    endtask

    // -----------------------------------------------------------------------
    // Step loop
    // -----------------------------------------------------------------------
    always_comb begin
        unknown = $isunknown(EN) || $isunknown(TRIM);
        enabled = !unknown && EN;
    end

    initial begin
        OUTP = 0.0;
        OUTN = 0.0;
        outputs_unknown = 1'b0;
        seed = SEED;
        read_parameters();
        derive();
        clear();

        forever begin
            #(STEP);

            // Sleep while disabled, then rejoin the step grid at the first
            // sample after the pins change.
            while (!enabled) begin
                clear();
                outputs_unknown = unknown;
                OUTP = unknown ? $bitstoreal(64'h7ff8_0000_0000_0000) : 0.0;
                OUTN = OUTP;
                wait (enabled || unknown != outputs_unknown);
                #(STEP * $floor($realtime / STEP + 1.0) - $realtime);
            end

            advance();
        end
    end

endmodule
