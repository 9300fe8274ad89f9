`timescale 1ns/1fs

// Plusarg readers shared by the model's blocks
package model_settings;

    // one clk320 count, so that a locked loop repeats exactly every reference period
    localparam real DefaultStepNs = 3.125;

    function automatic real setting(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "+%s is missing", name);
        return value;
    endfunction

    function automatic real setting_or(input string name, input real fallback);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            value = fallback;
        return value;
    endfunction

    function automatic string table_path(input string file);
        string folder;
        if (!$value$plusargs("tables=%s", folder))
            $fatal(1, "+tables is missing");
        return {folder, "/", file};
    endfunction

endpackage
