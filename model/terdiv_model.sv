`timescale 1ps/1fs

module terdiv_model (
    input  real        amplitude,   // fin peak, V
    input  real        frequency,   // fin, Hz
    input  logic [3:0] code,        // tail DAC code
    input  logic       hold4,       // 1: prescaler held at divide-by-4 and the tail derated, as during calibration
    input  logic [3:0] sel,         // swallow count S, modulus 256 + S when hold4 is low
    output logic       divides,     // 1 while the model divides at the present inputs
    output logic       pclk,        // prescaler output (converter output), fin/4 or fin/5 cycles
    output logic       div32,       // counter stage 3: pclk/8
    output logic       fout         // counter stage 6: one rising edge each 256 + S input periods when dividing
);

    // corner parameters from +model_params
    real fmax_fit_hz = 0.0;
    real code_fit = 0.0;
    real alpha = 0.0;
    real gamma = 0.0;
    real beta = 0.0;
    real amp_floor_v = 0.0;
    real knee_floor_units = 0.0;
    real knee_power = 0.0;
    real fmin_fit_hz = 0.0;
    real fmin_units = 0.0;
    real fmin_power = 0.0;
    real lowest_passing_code = 0.0;
    real fail_table [16];
    real base_units = 12.0;
    real derate = 1.0 / 6.0;
    bit  loaded = 1'b0;
    bit  dividing_only = 1'b0;

    string required [12] = '{"fmax_fit_hz", "code_fit", "alpha", "gamma", "beta", "amp_floor_v",
                             "knee_floor_units", "knee_power", "fmin_fit_hz", "fmin_units", "fmin_power",
                             "lowest_passing_code"};

    real units;
    real x;
    real units_fit;
    real knee;
    real fmax_hz;
    real fmin_hz;
    real fail_hz;
    int unsigned changes = 0;

    logic [5:0] ripple = '0;
    logic [3:0] swallow = '0;
    logic       mc;

    // parameter file
    function automatic bit blank_or_comment(input string line);
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == "#") return 1'b1;
            if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") return 1'b0;
        end
        return 1'b1;
    endfunction

    function automatic bit is_code(input real value);
        return value >= 0.0 && value <= 15.0 && value == $floor(value);
    endfunction

    function automatic bit contains(input string text, input string part);
        for (int i = 0; i + part.len() <= text.len(); i++)
            if (text.substr(i, i + part.len() - 1) == part) return 1'b1;
        return 1'b0;
    endfunction

    // index of a fail_hz_K name, -1 for any other name
    function automatic int table_index(input string name);
        string digits;
        if (name.len() < 9 || name.len() > 10 || name.substr(0, 7) != "fail_hz_") return -1;
        digits = name.substr(8, name.len() - 1);
        for (int i = 0; i < digits.len(); i++)
            if (digits[i] < "0" || digits[i] > "9") return -1;
        if (digits.len() == 2 && digits[0] == "0") return -1;
        return digits.atoi();
    endfunction

    task automatic read_parameters;
        string path;
        string line;
        string name;
        string extra;
        string seen;
        integer file;
        integer number;
        integer equals;
        integer index;
        real value;

        dividing_only = $test$plusargs("dividing_only");
        foreach (fail_table[k]) fail_table[k] = -1.0;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "terdiv_model: no +model_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "terdiv_model: cannot open %s", path);

        seen = " ";
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            if (blank_or_comment(line)) continue;

            equals = -1;
            for (int i = 0; i < line.len() && equals < 0; i++)
                if (line[i] == "=") equals = i;
            if (equals < 1 ||
                $sscanf(line.substr(0, equals - 1), "%s%s", name, extra) != 1 ||
                $sscanf(line.substr(equals + 1, line.len() - 1), "%f%s", value, extra) != 1)
                $fatal(1, "terdiv_model: %s line %0d is not 'name = value'", path, number);

            index = table_index(name);
            if (name == "fmax_fit_hz") fmax_fit_hz = value;
            else if (name == "code_fit") code_fit = value;
            else if (name == "alpha") alpha = value;
            else if (name == "gamma") gamma = value;
            else if (name == "beta") beta = value;
            else if (name == "amp_floor_v") amp_floor_v = value;
            else if (name == "knee_floor_units") knee_floor_units = value;
            else if (name == "knee_power") knee_power = value;
            else if (name == "fmin_fit_hz") fmin_fit_hz = value;
            else if (name == "fmin_units") fmin_units = value;
            else if (name == "fmin_power") fmin_power = value;
            else if (name == "lowest_passing_code") lowest_passing_code = value;
            else if (name == "base_units") base_units = value;
            else if (name == "derate") derate = value;
            else if (index >= 0 && index < 16 && value >= 0.0) fail_table[index] = value;
            else if (index >= 0 && index < 16) $fatal(1, "terdiv_model: %s line %0d gives a negative rate", path, number);
            else $fatal(1, "terdiv_model: %s line %0d has the unknown name %s", path, number, name);
            if (contains(seen, {" ", name, " "}))
                $fatal(1, "terdiv_model: %s gives %s twice", path, name);
            seen = {seen, name, " "};
        end
        $fclose(file);

        foreach (required[i])
            if (!contains(seen, {" ", required[i], " "}))
                $fatal(1, "terdiv_model: %s has no %s", path, required[i]);

        units_fit = base_units + code_fit;
        if (fmax_fit_hz <= 0.0 || units_fit <= 0.0 || base_units <= 0.0 || derate < 0.0 || derate >= 1.0 ||
            amp_floor_v < 0.0 || knee_floor_units < 0.0 || knee_power <= 0.0 ||
            fmin_fit_hz < 0.0 || fmin_units <= 0.0 ||
            !is_code(lowest_passing_code) || lowest_passing_code < 1.0)
            $fatal(1, "terdiv_model: %s has a value out of range", path);

        // failing rates, one for each code below the lowest passing one and none above
        foreach (fail_table[k]) begin
            if (k < lowest_passing_code && fail_table[k] < 0.0 && !dividing_only)
                $fatal(1, "terdiv_model: %s has no fail_hz_%0d for a code below the lowest passing one", path, k);
            if (k >= lowest_passing_code && contains(seen, $sformatf(" fail_hz_%0d ", k)))
                $fatal(1, "terdiv_model: %s gives fail_hz_%0d at or above the lowest passing code", path, k);
        end
    endtask

    // divide or fail at the present inputs
    //   units   = (base_units + code) x (1 - hold4 x derate)
    //   fmax    = fmax_fit x exp(alpha x + gamma x^2) x (amplitude / 0.2)^beta x knee,  x = ln(units / (base_units + code_fit))
    //   knee    = 1 - (knee_floor / units)^knee_power above the floor, 0 at or below it
    //   fmin    = fmin_fit x (fmin_units / units)^fmin_power
    //   divides = amplitude >= amp_floor and fmin <= frequency <= fmax, and never where fmin >= fmax
    // an unknown code or hold4 leaves the tail undefined, which is taken as a prescaler that stands still;
    // a failing code above the table runs at the rate of the table's top code, and with +dividing_only,
    // for a harness that never meets the failing state, a failing prescaler stands still
    task automatic evaluate;
        if (!loaded || $isunknown(code) || $isunknown(hold4)) begin
            units = 0.0;
            fmax_hz = 0.0;
            fmin_hz = 0.0;
            fail_hz = 0.0;
            divides = 1'b0;
        end else begin
            if (dividing_only) fail_hz = 0.0;
            else if (code < lowest_passing_code) fail_hz = fail_table[code];
            else fail_hz = fail_table[int'(lowest_passing_code) - 1];
            units = (base_units + code) * (1.0 - derate * hold4);
            x = $ln(units / units_fit);
            knee = units > knee_floor_units ? 1.0 - (knee_floor_units / units) ** knee_power : 0.0;
            fmax_hz = amplitude > 0.0 ?
                fmax_fit_hz * $exp(alpha * x + gamma * x * x) * (amplitude / 0.2) ** beta * knee : 0.0;
            fmin_hz = fmin_fit_hz * (fmin_units / units) ** fmin_power;
            divides = amplitude >= amp_floor_v && fmin_hz < fmax_hz && frequency >= fmin_hz && frequency <= fmax_hz;
        end
        changes++;
    endtask

    initial begin
        divides = 1'b0;
        read_parameters();
        loaded = 1'b1;
        evaluate();
    end

    always @(amplitude, frequency, code, hold4)
        evaluate();

    // ripple and swallow counters
    always @(posedge pclk) begin
        if (ripple == 6'd63) swallow <= sel;
        else if (swallow != 4'd0) swallow <= swallow - 4'd1;
        ripple <= ripple + 6'd1;
    end

    assign mc = swallow != 4'd0 && !hold4;
    assign div32 = ripple[2];
    assign fout = ripple[5];

    // prescaler
    // a step is one input period while dividing and half a period of the failing rate otherwise;
    // an input change mid-step keeps the share of the step already run
    real         step_ps;
    real         step_start;
    real         share_done = 0.0;
    bit          step_done;
    int unsigned seen_changes;
    int          ratio = 4;
    int          place = 0;

    initial pclk = 1'b0;

    always begin
        seen_changes = changes;
        if (divides && frequency > 0.0) step_ps = 1.0e12 / frequency;
        else if (!divides && fail_hz > 0.0) step_ps = 0.5e12 / fail_hz;
        else step_ps = 0.0;

        if (step_ps <= 0.0) begin
            wait (changes != seen_changes);
        end else begin
            step_start = $realtime;
            step_done = 1'b0;
            fork
                begin
                    #((1.0 - share_done) * step_ps);
                    step_done = 1'b1;
                end
                wait (changes != seen_changes);
            join_any
            disable fork;

            if (!step_done) begin
                share_done = share_done + ($realtime - step_start) / step_ps;
                if (share_done > 1.0) share_done = 1.0;
            end else if (!divides) begin
                share_done = 0.0;
                place = 0;
                pclk = !pclk;
            end else begin
                share_done = 0.0;
                place = place + 1;
                if (place >= ratio) begin
                    place = 0;
                    ratio = mc ? 5 : 4;
                    pclk = 1'b1;
                end else if (place == 2) begin
                    pclk = 1'b0;
                end
            end
        end
    end

endmodule
