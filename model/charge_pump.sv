`timescale 1ns/1fs

// icp = up Iup(vctrl, vctrl) - dn Idn(vctrl, vctrl), bilinear in the measured
// table. The V-to-I input that sets the pump reference and the pump output are
// one node in the macro, so the table is read along its diagonal.
module charge_pump (
    input  logic up,
    input  logic dn,
    input  logic en,
    input  real  vctrl,
    output real  icp = 0.0
);

    import model_settings::*;

    localparam int MaxPoints = 256;

    int  inputs, outputs;
    real input_v[MaxPoints], output_v[MaxPoints];
    real up_a[MaxPoints * MaxPoints], dn_a[MaxPoints * MaxPoints];

    // pump table
    initial begin
        string path;
        int    file;
        real   vin, vout, iup, idn;

        path = table_path("pump.txt");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        if ($fscanf(file, "%d %d", inputs, outputs) != 2 || inputs < 2 || outputs < 2
                || inputs > MaxPoints || outputs > MaxPoints)
            $fatal(1, "%s: first line must be NV NC, each 2 to %0d", path, MaxPoints);
        for (int i = 0; i < inputs; i++)
            for (int j = 0; j < outputs; j++) begin
                if ($fscanf(file, "%f %f %f %f", vin, vout, iup, idn) != 4)
                    $fatal(1, "%s: row %0d is missing or garbled", path, i * outputs + j + 1);
                if (j == 0)
                    input_v[i] = vin;
                else if (vin != input_v[i])
                    $fatal(1, "%s: vin changes inside block %0d", path, i);
                if (i == 0)
                    output_v[j] = vout;
                else if (vout != output_v[j])
                    $fatal(1, "%s: cpout grid differs in block %0d", path, i);
                up_a[i * outputs + j] = iup;
                dn_a[i * outputs + j] = idn;
            end
        $fclose(file);
        for (int i = 1; i < inputs; i++)
            if (input_v[i] <= input_v[i - 1])
                $fatal(1, "%s: vin is not ascending", path);
        for (int j = 1; j < outputs; j++)
            if (output_v[j] <= output_v[j - 1])
                $fatal(1, "%s: cpout is not ascending", path);
    end

    // lower index of the grid interval that holds v, clamped to the grid
    function automatic int interval(input real v, input bit outer);
        int low, high, middle;
        low = 0;
        high = outer ? inputs - 1 : outputs - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if ((outer ? input_v[middle] : output_v[middle]) <= v)
                low = middle;
            else
                high = middle;
        end
        return low;
    endfunction

    function automatic real fraction(input real v, input real low, input real high);
        if (v <= low)
            return 0.0;
        if (v >= high)
            return 1.0;
        return (v - low) / (high - low);
    endfunction

    function automatic real current(input real v, input bit source);
        int  i, j;
        real x, y, corner00, corner01, corner10, corner11;
        i = interval(v, 1'b1);
        j = interval(v, 1'b0);
        x = fraction(v, input_v[i], input_v[i + 1]);
        y = fraction(v, output_v[j], output_v[j + 1]);
        corner00 = source ? up_a[i * outputs + j]           : dn_a[i * outputs + j];
        corner01 = source ? up_a[i * outputs + j + 1]       : dn_a[i * outputs + j + 1];
        corner10 = source ? up_a[(i + 1) * outputs + j]     : dn_a[(i + 1) * outputs + j];
        corner11 = source ? up_a[(i + 1) * outputs + j + 1] : dn_a[(i + 1) * outputs + j + 1];
        return (1.0 - x) * ((1.0 - y) * corner00 + y * corner01) + x * ((1.0 - y) * corner10 + y * corner11);
    endfunction

    always @(up or dn or en or vctrl)
        if (en !== 1'b1)
            icp = 0.0;
        else
            icp = (up === 1'b1 ? current(vctrl, 1'b1) : 0.0) - (dn === 1'b1 ? current(vctrl, 1'b0) : 0.0);

endmodule
