`timescale 1ps / 1fs

// Parameter file reader and the small math shared by the block models. The file holds one value a line as
// "key value", "key i value" or "key i j value", and lines starting with # are comments.
package bq_model_pkg;

    string keys[$];
    int    first[$];
    int    second[$];
    real   values[$];
    bit    loaded = 1'b0;
    string source = "";

    function automatic void load();
        int    fd, count, line_number;
        string line, key, a, b, c;
        real   value;
        int    i, j;

        if (loaded)
            return;
        if (!$value$plusargs("params=%s", source))
            $fatal(1, "bq_model_pkg: no +params=PATH given");
        fd = $fopen(source, "r");
        if (fd == 0)
            $fatal(1, "bq_model_pkg: cannot open %s", source);
        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            key = ""; a = ""; b = ""; c = "";
            count = $sscanf(line, "%s %s %s %s", key, a, b, c);
            i = -1;
            j = -1;
            case (count)
                2: value = a.atoreal();
                3: begin i = a.atoi(); value = b.atoreal(); end
                4: begin i = a.atoi(); j = b.atoi(); value = c.atoreal(); end
                default: $fatal(1, "bq_model_pkg: %s line %0d is not 'key [i [j]] value'", source, line_number);
            endcase
            keys.push_back(key);
            first.push_back(i);
            second.push_back(j);
            values.push_back(value);
        end
        $fclose(fd);
        loaded = 1'b1;
    endfunction

    function automatic bit has(string key, int i = -1, int j = -1);
        load();
        foreach (keys[k])
            if (keys[k] == key && first[k] == i && second[k] == j)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic real get(string key, int i = -1, int j = -1);
        load();
        foreach (keys[k])
            if (keys[k] == key && first[k] == i && second[k] == j)
                return values[k];
        $fatal(1, "bq_model_pkg: %s has no %s %0d %0d", source, key, i, j);
        return 0.0;
    endfunction

    // (exp(x) - 1) / x and (exp(x) - 1 - x) / x^2, with their series near zero
    function automatic real phi1(real x);
        if (x > -1e-4 && x < 1e-4)
            return 1.0 + x / 2.0 + x * x / 6.0;
        return ($exp(x) - 1.0) / x;
    endfunction

    function automatic real phi2(real x);
        if (x > -1e-3 && x < 1e-3)
            return 0.5 + x / 6.0 + x * x / 24.0;
        return ($exp(x) - 1.0 - x) / (x * x);
    endfunction

endpackage
