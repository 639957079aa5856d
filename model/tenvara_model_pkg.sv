package tenvara_model_pkg;

    int violations = 0;

    function automatic void violation(input string what);
        violations++;
        $display("ASSERT %0.3f ns: %s", $realtime, what);
    endfunction

    function automatic string parameter_file();
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no parameter file, give +params=FILE");
        return path;
    endfunction

    // every key exactly once, and any line but a pair, a blank or a comment stops the run
    function automatic real value(input string name);
        string path, line, key, rest, extra;
        real number;
        int handle, fields, found, line_number;
        path = parameter_file();
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "cannot open parameter file %s", path);
        found = 0;
        line_number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0)
                break;
            line_number++;
            key = "";
            rest = "";
            extra = "";
            fields = $sscanf(line, "%s %s %s", key, rest, extra);
            if (fields <= 0 || key.len() == 0 || key.substr(0, 0) == "#")
                continue;
            if (fields != 2 || $sscanf(rest, "%f", number) != 1)
                $fatal(1, "%s line %0d is not 'name value': %s", path, line_number, line);
            if (key == name) begin
                found++;
                value = number;
            end
        end
        $fclose(handle);
        if (found != 1)
            $fatal(1, "%s holds %0d lines for %s, expected one", path, found, name);
    endfunction

    function automatic void check_supply(input string block, input real vdd, input real vss);
        if (vdd - vss < 1.14 || vdd - vss > 1.26)
            violation($sformatf("%s: supply %.3f V outside 1.14 to 1.26 V", block, vdd - vss));
    endfunction

endpackage
