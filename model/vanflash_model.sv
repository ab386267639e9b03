`timescale 1ns/1ps

module vanflash_model (
    input  real               vinp,
    input  real               vinn,
    input  logic              clk,
    input  logic              trim_en,
    input  logic [15:1]       sign,
    input  logic [15:1][3:0]  mag,
    output logic [15:1]       d,
    output logic [15:1]       db
);

    localparam int SLICES = 15;
    localparam int SEGMENTS = 16;
    localparam int POINTS = 5;

    // ladder
    real vrefp_source_v;
    real vrefn_source_v;
    real end_ohm;
    real segment_ohm [1:SEGMENTS];
    real tap_v [0:SEGMENTS];

    // slices
    real offset_mv [1:SLICES];
    real step_mv [1:SLICES];
    real noise_mv [1:SLICES];
    real memory_mv [1:SLICES];
    real share_mv [1:SLICES];
    real overdrive_mv [1:POINTS];
    real delay_ns [1:SLICES][1:POINTS];

    integer seed = 1;
    logic [15:1] previous = '0;

    // parameter file
    typedef enum int {VREFP, VREFN, END, SEGMENT, OFFSET, STEP, NOISE, MEMORY, SHARE, OVERDRIVE, DELAY} kind_t;
    string names [$];
    int    kinds [$];
    int    slices [$];
    int    points [$];
    bit    seen [$];

    task automatic expect_name(string name, kind_t kind, int k = 0, int i = 0);
        names.push_back(name);
        kinds.push_back(int'(kind));
        slices.push_back(k);
        points.push_back(i);
        seen.push_back(0);
    endtask

    function automatic int name_index(string name);
        for (int i = 0; i < names.size(); i++)
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    // atoreal reads 1x or 1_0 as a number, so a value is checked character by character
    function automatic bit is_number(string text);
        int digits = 0;
        int position = 0;
        if (text.len() == 0)
            return 0;
        if (text[0] == "+" || text[0] == "-")
            position = 1;
        while (position < text.len() && is_digit(text[position])) begin
            digits++;
            position++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                digits++;
                position++;
            end
        end
        if (digits == 0)
            return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            digits = 0;
            while (position < text.len() && is_digit(text[position])) begin
                digits++;
                position++;
            end
            if (digits == 0)
                return 0;
        end
        return position == text.len();
    endfunction

    task automatic store(int index, real value);
        int k = slices[index];
        int i = points[index];
        case (kind_t'(kinds[index]))
            VREFP: vrefp_source_v = value;
            VREFN: vrefn_source_v = value;
            END: end_ohm = value;
            SEGMENT: segment_ohm[k] = value;
            OFFSET: offset_mv[k] = value;
            STEP: step_mv[k] = value;
            NOISE: noise_mv[k] = value;
            MEMORY: memory_mv[k] = value;
            SHARE: share_mv[k] = value;
            OVERDRIVE: overdrive_mv[i] = value;
            DELAY: delay_ns[k][i] = value;
        endcase
    endtask

    task automatic read_parameters();
        string path;
        string line;
        string name;
        string value;
        string extra;
        int handle;
        int number = 0;
        int index;
        int cut;

        names.delete();
        kinds.delete();
        slices.delete();
        points.delete();
        seen.delete();
        expect_name("vrefp_source_v", VREFP);
        expect_name("vrefn_source_v", VREFN);
        expect_name("end_ohm", END);
        for (int j = 1; j <= SEGMENTS; j++)
            expect_name($sformatf("segment_ohm_%0d", j), SEGMENT, j);
        for (int k = 1; k <= SLICES; k++) begin
            expect_name($sformatf("offset_mv_%0d", k), OFFSET, k);
            expect_name($sformatf("step_mv_%0d", k), STEP, k);
            expect_name($sformatf("noise_mv_%0d", k), NOISE, k);
            expect_name($sformatf("memory_mv_%0d", k), MEMORY, k);
            expect_name($sformatf("share_mv_%0d", k), SHARE, k);
        end
        for (int i = 1; i <= POINTS; i++)
            expect_name($sformatf("overdrive_mv_%0d", i), OVERDRIVE, 0, i);
        for (int k = 1; k <= SLICES; k++)
            for (int i = 1; i <= POINTS; i++)
                expect_name($sformatf("delay_ns_%0d_%0d", k, i), DELAY, k, i);

        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "vanflash_model: no parameter file, give +model_parameters=PATH");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "vanflash_model: cannot open the parameter file %s", path);

        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0)
                break;
            number++;
            cut = -1;
            for (int c = 0; c < line.len(); c++)
                if (cut < 0 && line[c] == "#")
                    cut = c;
            if (cut >= 0)
                line = line.substr(0, cut - 1);
            name = "";
            value = "";
            extra = "";
            case ($sscanf(line, "%s %s %s", name, value, extra))
                -1, 0: continue;
                2: ;
                default:
                    $fatal(1, "vanflash_model: %s line %0d is not one name and one value: %s", path, number, line);
            endcase
            index = name_index(name);
            if (index < 0)
                $fatal(1, "vanflash_model: %s line %0d has the unknown name %s", path, number, name);
            if (seen[index])
                $fatal(1, "vanflash_model: %s line %0d gives %s a second time", path, number, name);
            if (!is_number(value))
                $fatal(1, "vanflash_model: %s line %0d gives %s the value %s, which is not a number", path, number, name, value);
            seen[index] = 1;
            store(index, value.atoreal());
        end
        $fclose(handle);

        foreach (names[i])
            if (!seen[i])
                $fatal(1, "vanflash_model: %s gives no value for %s", path, names[i]);

        if (end_ohm < 0.0)
            $fatal(1, "vanflash_model: end_ohm is negative");
        for (int j = 1; j <= SEGMENTS; j++)
            if (segment_ohm[j] <= 0.0)
                $fatal(1, "vanflash_model: segment_ohm_%0d is not positive", j);
        if (overdrive_mv[1] <= 0.0)
            $fatal(1, "vanflash_model: overdrive_mv_1 is not positive");
        for (int i = 2; i <= POINTS; i++)
            if (overdrive_mv[i] <= overdrive_mv[i - 1])
                $fatal(1, "vanflash_model: overdrive_mv_%0d does not rise above overdrive_mv_%0d", i, i - 1);
        for (int k = 1; k <= SLICES; k++) begin
            if (noise_mv[k] < 0.0)
                $fatal(1, "vanflash_model: noise_mv_%0d is negative", k);
            for (int i = 1; i <= POINTS; i++)
                if (delay_ns[k][i] < 0.0)
                    $fatal(1, "vanflash_model: delay_ns_%0d_%0d is negative", k, i);
        end
    endtask

    // tap voltages from the end sources and the ladder current
    task automatic ladder_taps();
        real total_ohm = 2.0 * end_ohm;
        real current;
        for (int j = 1; j <= SEGMENTS; j++)
            total_ohm += segment_ohm[j];
        current = (vrefp_source_v - vrefn_source_v) / total_ohm;
        tap_v[0] = vrefn_source_v + current * end_ohm;
        for (int j = 1; j <= SEGMENTS; j++)
            tap_v[j] = tap_v[j - 1] + current * segment_ohm[j];
    endtask

    function automatic real delay_at(int k, real overdrive);
        real position;
        if (overdrive <= overdrive_mv[1])
            return delay_ns[k][1];
        if (overdrive >= overdrive_mv[POINTS])
            return delay_ns[k][POINTS];
        for (int i = 1; i < POINTS; i++)
            if (overdrive <= overdrive_mv[i + 1]) begin
                position = ($ln(overdrive) - $ln(overdrive_mv[i])) / ($ln(overdrive_mv[i + 1]) - $ln(overdrive_mv[i]));
                return delay_ns[k][i] + position * (delay_ns[k][i + 1] - delay_ns[k][i]);
            end
        return delay_ns[k][POINTS];
    endfunction

    function automatic int signed_code(int k);
        return sign[k] ? int'(mag[k]) : -int'(mag[k]);
    endfunction

    // threshold in mV against vinp - vinn, without noise. In normal mode the slices share the
    // input pair, and the others' kick on it moves each threshold by share_mv.
    function automatic real threshold_mv(int k, bit after_one);
        real value = 1e3 * (tap_v[k] - tap_v[SEGMENTS - k]) + offset_mv[k] + signed_code(k) * step_mv[k];
        if (trim_en)
            value += sign[k] ? -0.5 * step_mv[k] : 0.5 * step_mv[k];
        else
            value += share_mv[k];
        if (after_one)
            value += memory_mv[k];
        return value;
    endfunction

    initial begin
        d = 'x;
        db = 'x;
        if (!$value$plusargs("model_seed=%d", seed))
            seed = 1;
        read_parameters();
        ladder_taps();
    end

    // decisions, drawn in slice order so that a seed gives one sequence
    always @(posedge clk) begin
        real input_mv;
        real level_mv;
        real wait_ns;
        logic decision;

        for (int k = 1; k <= SLICES; k++) begin
            level_mv = noise_mv[k] * $dist_normal(seed, 0, 1000000) / 1.0e6;
            if (trim_en === 1'b1)
                input_mv = 1e3 * (tap_v[k] - tap_v[SEGMENTS - k]);
            else
                input_mv = 1e3 * (vinp - vinn);

            // Icarus 13 gives $isunknown of a variable part-select as 1, so the xor reduction stands in
            if ((^{trim_en, sign[k], mag[k]}) === 1'bx) begin
                d[k] <= 1'bx;
                db[k] <= 1'bx;
            end else begin
                level_mv += threshold_mv(k, previous[k]);
                decision = input_mv > level_mv;
                wait_ns = delay_at(k, decision ? input_mv - level_mv : level_mv - input_mv);
                previous[k] = decision;
                d[k] <= #(wait_ns) decision;
                db[k] <= #(wait_ns) !decision;
            end
        end
    end

endmodule
