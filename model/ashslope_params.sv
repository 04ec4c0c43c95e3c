// ------------------------------------------------------------------
// ashslope_params.sv  model parameter file reader
// ------------------------------------------------------------------
`timescale 1ns / 1ps

package ashslope_params;

    localparam int CODES = 512;
    localparam string SCALAR_NAMES [11] = '{"period_ns", "vrefl", "vrefh", "k_mirror", "r_v", "vtoi_offset",
                                            "c_int", "reset_level", "release_step", "bend2", "bend3"};
    localparam string COMPARATOR_NAMES [3] = '{"start", "cal", "column"};

    // Number and word parsing
    // A number must be the whole word, so that '0.1x' or '12,8e-12' stops the run instead of reading 0.1 or 12.
    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit parse_real(string word, output real value);
        int  position = 0;
        int  digits   = 0;
        byte character;
        value = 0.0;
        if (word.len() == 0) return 1'b0;
        if (word.getc(0) == "+" || word.getc(0) == "-") position++;
        while (position < word.len() && is_digit(word.getc(position))) begin
            position++;
            digits++;
        end
        if (position < word.len() && word.getc(position) == ".") begin
            position++;
            while (position < word.len() && is_digit(word.getc(position))) begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;
        if (position < word.len()) begin
            character = word.getc(position);
            if (character != "e" && character != "E") return 1'b0;
            position++;
            if (position < word.len() && (word.getc(position) == "+" || word.getc(position) == "-")) position++;
            digits = 0;
            while (position < word.len() && is_digit(word.getc(position))) begin
                position++;
                digits++;
            end
            if (digits == 0 || position < word.len()) return 1'b0;
        end
        value = word.atoreal();
        return 1'b1;
    endfunction

    function automatic bit parse_count(string word, output int value);
        value = 0;
        if (word.len() == 0 || word.len() > 9) return 1'b0;
        for (int i = 0; i < word.len(); i++)
            if (!is_digit(word.getc(i))) return 1'b0;
        value = word.atoi();
        return 1'b1;
    endfunction

    // Words of one line
    function automatic int split_words(string line, output string words [$]);
        string word = "";
        byte   character;
        words.delete();
        for (int i = 0; i < line.len(); i++) begin
            character = line.getc(i);
            if (character == "#") break;
            if (character == " " || character == "\t" || character == "\r" || character == "\n") begin
                if (word.len() > 0) words.push_back(word);
                word = "";
            end else
                word = {word, string'(character)};
        end
        if (word.len() > 0) words.push_back(word);
        return words.size();
    endfunction

    // Comparator law
    // Trip offset and delay are given at VREFL, midway and VREFH and interpolated through the three points by
    // Lagrange's formula, which also extrapolates for column inputs outside the range.
    class comparator_law;
        string name;
        real   level_v  [3];
        real   trip_mv  [3];
        real   delay_ns [3];

        function automatic real lagrange(real x, real y [3]);
            real sum = 0.0;
            for (int i = 0; i < 3; i++) begin
                real term = y[i];
                for (int j = 0; j < 3; j++)
                    if (j != i) term = term * (x - level_v[j]) / (level_v[i] - level_v[j]);
                sum += term;
            end
            return sum;
        endfunction

        function automatic real trip_level(real level);
            return level + 1e-3 * lagrange(level, trip_mv);
        endfunction

        function automatic real delay(real level);
            real value = lagrange(level, delay_ns);
            if (value < 0.0)
                $fatal(1, "comparator %s: its delay at %.4f V interpolates to %.3f ns", name, level, value);
            return value;
        endfunction
    endclass

    class parameter_set;
        string file;
        real   period_ns, vrefl, vrefh;
        real   vdac [CODES];
        real   k_mirror, r_v, vtoi_offset, c_int;
        real   reset_level, release_step, bend2, bend3;
        comparator_law start, cal, column;
        comparator_law column_override [int];

        local int  columns;
        local bit  scalar_seen [string];
        local bit  vdac_seen [CODES];
        local real comparator_words [string][6];

        function new(string path, int column_count);
            int    handle, line_number = 0;
            string line;
            string words [$];
            file    = path;
            columns = column_count;
            handle = $fopen(file, "r");
            if (handle == 0) $fatal(1, "model parameters: cannot open %s", file);
            while ($fgets(line, handle) > 0) begin
                line_number++;
                if (split_words(line, words) > 0) read_entry(words, line_number);
            end
            $fclose(handle);
            complete();
        endfunction

        local function void stop(int line_number, string what);
            $fatal(1, "model parameters %s line %0d: %s", file, line_number, what);
        endfunction

        local function void read_entry(string words [$], int line_number);
            string key = words[0];
            real   value;
            int    code;
            if (key == "vdac") begin
                if (words.size() != 3) stop(line_number, "vdac takes a code and a voltage");
                if (!parse_count(words[1], code) || code >= CODES) stop(line_number, {"no DAC code: ", words[1]});
                if (!parse_real(words[2], value)) stop(line_number, {"no voltage: ", words[2]});
                if (vdac_seen[code]) stop(line_number, $sformatf("vdac %0d given twice", code));
                vdac[code]      = value;
                vdac_seen[code] = 1'b1;
            end else if (key == "comparator") begin
                string name;
                int    index;
                real   numbers [6];
                if (words.size() != 8)
                    stop(line_number, "comparator takes a name, three trip offsets and three delays");
                name = words[1];
                if (!(name inside {COMPARATOR_NAMES})) begin
                    if (name.len() < 7 || !parse_count(name.substr(6, name.len() - 1), index)
                        || name != $sformatf("column%0d", index))
                        stop(line_number, {"unknown comparator ", name});
                    if (index >= columns)
                        stop(line_number, $sformatf("comparator %s: the model has %0d columns", name, columns));
                end
                if (comparator_words.exists(name)) stop(line_number, {"comparator given twice: ", name});
                for (int i = 0; i < 6; i++) begin
                    if (!parse_real(words[2 + i], value)) stop(line_number, {"no number: ", words[2 + i]});
                    numbers[i] = value;
                end
                comparator_words[name] = numbers;
            end else begin
                if (!is_scalar(key)) stop(line_number, {"unknown entry ", key});
                if (words.size() != 2) stop(line_number, {key, " takes one number"});
                if (!parse_real(words[1], value)) stop(line_number, {"no number: ", words[1]});
                if (scalar_seen.exists(key)) stop(line_number, {key, " given twice"});
                scalar_seen[key] = 1'b1;
                set_scalar(key, value);
            end
        endfunction

        local function bit is_scalar(string key);
            foreach (SCALAR_NAMES[i])
                if (SCALAR_NAMES[i] == key) return 1'b1;
            return 1'b0;
        endfunction

        local function void set_scalar(string key, real value);
            case (key)
                "period_ns":    period_ns    = value;
                "vrefl":        vrefl        = value;
                "vrefh":        vrefh        = value;
                "k_mirror":     k_mirror     = value;
                "r_v":          r_v          = value;
                "vtoi_offset":  vtoi_offset  = value;
                "c_int":        c_int        = value;
                "reset_level":  reset_level  = value;
                "release_step": release_step = value;
                "bend2":        bend2        = value;
                "bend3":        bend3        = value;
                default:        ;
            endcase
        endfunction

        local function comparator_law law_of(string name);
            comparator_law law = new;
            law.name     = name;
            law.level_v  = '{vrefl, 0.5 * (vrefl + vrefh), vrefh};
            for (int i = 0; i < 3; i++) begin
                law.trip_mv[i]  = comparator_words[name][i];
                law.delay_ns[i] = comparator_words[name][3 + i];
                if (law.delay_ns[i] < 0.0)
                    $fatal(1, "model parameters %s: comparator %s has a negative delay", file, name);
            end
            return law;
        endfunction

        // Completeness and sense
        local function void complete();
            string missing = "";
            foreach (vdac_seen[code])
                if (!vdac_seen[code]) $fatal(1, "model parameters %s: the vdac table has no code %0d", file, code);
            foreach (SCALAR_NAMES[i])
                if (!scalar_seen.exists(SCALAR_NAMES[i])) missing = {missing, " ", SCALAR_NAMES[i]};
            foreach (COMPARATOR_NAMES[i])
                if (!comparator_words.exists(COMPARATOR_NAMES[i]))
                    missing = {missing, " comparator ", COMPARATOR_NAMES[i]};
            if (missing != "") $fatal(1, "model parameters %s: missing%s", file, missing);

            if (period_ns <= 0.0) $fatal(1, "model parameters %s: period_ns must be positive", file);
            if (vrefh <= vrefl)   $fatal(1, "model parameters %s: vrefh must lie above vrefl", file);
            if (r_v <= 0.0)       $fatal(1, "model parameters %s: r_v must be positive", file);
            if (c_int <= 0.0)     $fatal(1, "model parameters %s: c_int must be positive", file);
            for (int code = 0; code < CODES; code++)
                if (k_mirror * (vdac[code] - vtoi_offset) <= 0.0)
                    $fatal(1, "model parameters %s: code %0d gives no ramp current", file, code);

            start  = law_of("start");
            cal    = law_of("cal");
            column = law_of("column");
            foreach (comparator_words[name])
                if (!(name inside {COMPARATOR_NAMES}))
                    column_override[name.substr(6, name.len() - 1).atoi()] = law_of(name);
        endfunction

        function comparator_law column_law(int index);
            return column_override.exists(index) ? column_override[index] : column;
        endfunction
    endclass

    // One parameter set a run, named by +params=FILE and read by whoever asks first
    parameter_set loaded;

    function automatic parameter_set load(int columns);
        string file;
        if (loaded == null) begin
            if (!$value$plusargs("params=%s", file)) $fatal(1, "model parameters: no +params=FILE");
            loaded = new(file, columns);
        end
        return loaded;
    endfunction

endpackage
