// ----------------------------------------------------------------------------
// model_params.sv    block figures of one corner for the model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module model_params;

    localparam int COUNT = 22;

    // ------------------------------------------------------------------------
    // Figures, times in ps and voltages in mV
    // ------------------------------------------------------------------------

    real t_clk_dwl_ps;
    real t_dwl_rdet_ps;
    real t_rdet_tap_ps_0;
    real t_rdet_tap_ps_1;
    real t_rdet_tap_ps_2;
    real t_rdet_tap_ps_3;
    real t_tap_sae_ps;
    real t_clk_wl_ps;
    real slew_mv_ps;
    real t_dead_ps;
    real offset_mean_mv;
    real offset_sigma_mv;
    real cell_sigma_rel;
    real replica_sigma_ps;
    real flip_mean_ps;
    real flip_sigma_ps;
    real write_window_ps;
    real noise_mv;
    real t_sae_ref_ps_0;
    real t_sae_ref_ps_1;
    real t_sae_ref_ps_2;
    real t_sae_ref_ps_3;

    bit  loaded = 1'b0;

    function automatic string name_of(input int index);
        case (index)
            0:       return "t_clk_dwl_ps";
            1:       return "t_dwl_rdet_ps";
            2:       return "t_rdet_tap_ps_0";
            3:       return "t_rdet_tap_ps_1";
            4:       return "t_rdet_tap_ps_2";
            5:       return "t_rdet_tap_ps_3";
            6:       return "t_tap_sae_ps";
            7:       return "t_clk_wl_ps";
            8:       return "slew_mv_ps";
            9:       return "t_dead_ps";
            10:      return "offset_mean_mv";
            11:      return "offset_sigma_mv";
            12:      return "cell_sigma_rel";
            13:      return "replica_sigma_ps";
            14:      return "flip_mean_ps";
            15:      return "flip_sigma_ps";
            16:      return "write_window_ps";
            17:      return "noise_mv";
            18:      return "t_sae_ref_ps_0";
            19:      return "t_sae_ref_ps_1";
            20:      return "t_sae_ref_ps_2";
            21:      return "t_sae_ref_ps_3";
            default: return "";
        endcase
    endfunction

    function automatic int index_of(input string name);
        for (int index = 0; index < COUNT; index++)
            if (name == name_of(index))
                return index;
        return -1;
    endfunction

    // ------------------------------------------------------------------------
    // File reader
    // ------------------------------------------------------------------------

    task automatic load(input string path);
        int    file, count, index, line_number;
        string line, name, extra;
        real   value;
        real   values [COUNT];
        bit    seen   [COUNT];

        for (index = 0; index < COUNT; index++)
            seen[index] = 1'b0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model parameters: cannot open '%s'", path);

        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;

            // comment
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end

            name  = "";
            extra = "";
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count <= 0 || name == "")
                continue;
            if (count != 2)
                $fatal(1, "model parameters: garbled line %0d of '%s': %s", line_number, path, line);

            index = index_of(name);
            if (index < 0)
                $fatal(1, "model parameters: unknown name '%s' on line %0d of '%s'", name, line_number, path);
            if (seen[index])
                $fatal(1, "model parameters: '%s' given twice in '%s'", name, path);
            if (value != value || value > 1.0e30 || value < -1.0e30)
                $fatal(1, "model parameters: '%s' is not a finite number in '%s'", name, path);
            values[index] = value;
            seen[index]   = 1'b1;
        end
        $fclose(file);

        for (index = 0; index < COUNT; index++)
            if (!seen[index])
                $fatal(1, "model parameters: '%s' missing from '%s'", name_of(index), path);

        t_clk_dwl_ps     = values[0];
        t_dwl_rdet_ps    = values[1];
        t_rdet_tap_ps_0  = values[2];
        t_rdet_tap_ps_1  = values[3];
        t_rdet_tap_ps_2  = values[4];
        t_rdet_tap_ps_3  = values[5];
        t_tap_sae_ps     = values[6];
        t_clk_wl_ps      = values[7];
        slew_mv_ps       = values[8];
        t_dead_ps        = values[9];
        offset_mean_mv   = values[10];
        offset_sigma_mv  = values[11];
        cell_sigma_rel   = values[12];
        replica_sigma_ps = values[13];
        flip_mean_ps     = values[14];
        flip_sigma_ps    = values[15];
        write_window_ps  = values[16];
        noise_mv         = values[17];
        t_sae_ref_ps_0   = values[18];
        t_sae_ref_ps_1   = values[19];
        t_sae_ref_ps_2   = values[20];
        t_sae_ref_ps_3   = values[21];

        // sigmas and delays
        if (offset_sigma_mv < 0 || cell_sigma_rel < 0 || replica_sigma_ps < 0
                || flip_sigma_ps < 0 || noise_mv < 0)
            $fatal(1, "model parameters: negative sigma in '%s'", path);
        if (t_clk_dwl_ps < 0 || t_dwl_rdet_ps < 0 || t_tap_sae_ps < 0 || t_rdet_tap_ps_0 < 0
                || t_rdet_tap_ps_1 < 0 || t_rdet_tap_ps_2 < 0 || t_rdet_tap_ps_3 < 0)
            $fatal(1, "model parameters: negative delay in '%s'", path);

        loaded = 1'b1;
    endtask

endmodule
