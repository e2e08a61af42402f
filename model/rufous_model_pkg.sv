// Block parameters of the model, read from a plain-text file
`timescale 1ns / 1fs

package rufous_model_pkg;

  real dco_point_mhz   [8][512];
  bit  dco_point_given [8][512];
  real divider_delay   [17];
  bit  divider_given   [17];
  real pd_offset       [16];
  bit  pd_offset_given [16];
  real dco_settle;
  bit  dco_settle_given;
  real pd_threshold    [16][4];
  bit  pd_threshold_given [16][4];
  real ref_jitter, dco_jitter;
  bit  ref_jitter_given, dco_jitter_given;
  // optional: dco_jitter holds at dco_jitter_mhz and scales as the frequency to the power -exponent
  real dco_jitter_mhz, dco_jitter_exponent;
  bit  dco_jitter_mhz_given, dco_jitter_exponent_given;

  // one entry a line: NAME INDEX1 INDEX2 VALUE, with # comments
  function automatic void load(string file);
    int    fd, fields, line_number, index1, index2, missing, offsets;
    string line, name, rest;
    real   value;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "params: cannot open %s", file);
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          line = line.substr(0, k - 1);
          break;
        end
      name = "";
      fields = $sscanf(line, "%s %d %d %f", name, index1, index2, value);
      if (name == "") continue;
      if (fields != 4) $fatal(1, "params: %s line %0d is not NAME INDEX1 INDEX2 VALUE: %s", file, line_number, line);
      case (name)
        "dco_mhz": begin
          if (index1 < 0 || index1 > 7 || index2 < 0 || index2 > 511 || value <= 0.0)
            $fatal(1, "params: %s line %0d: dco_mhz needs band 0 to 7, code 0 to 511 and a frequency", file, line_number);
          dco_point_mhz[index1][index2]   = value;
          dco_point_given[index1][index2] = 1'b1;
        end
        "divider_delay_ps": begin
          if (index1 < 8 || index1 > 16 || value < 0.0)
            $fatal(1, "params: %s line %0d: divider_delay_ps needs N 8 to 16 and a delay of 0 or more", file, line_number);
          divider_delay[index1] = value / 1000.0;
          divider_given[index1] = 1'b1;
        end
        "pd_offset_ps": begin
          if (index1 < 0 || index1 > 15)
            $fatal(1, "params: %s line %0d: pd_offset_ps needs keeper 0 to 15", file, line_number);
          pd_offset[index1]       = value / 1000.0;
          pd_offset_given[index1] = 1'b1;
        end
        "dco_settle_ns": begin
          if (value < 0.0)
            $fatal(1, "params: %s line %0d: dco_settle_ns needs a time of 0 or more", file, line_number);
          dco_settle       = value;
          dco_settle_given = 1'b1;
        end
        "pd_threshold_ps": begin
          if (index1 < 0 || index1 > 15 || index2 < 1 || index2 > 3 || value <= 0.0)
            $fatal(1, "params: %s line %0d: pd_threshold_ps needs keeper 0 to 15, level 1 to 3 and a time", file, line_number);
          pd_threshold[index1][index2]       = value / 1000.0;
          pd_threshold_given[index1][index2] = 1'b1;
        end
        "ref_jitter_ps": begin
          ref_jitter       = value / 1000.0;
          ref_jitter_given = 1'b1;
        end
        "dco_jitter_ps": begin
          dco_jitter       = value / 1000.0;
          dco_jitter_given = 1'b1;
        end
        "dco_jitter_mhz": begin
          if (value <= 0.0)
            $fatal(1, "params: %s line %0d: dco_jitter_mhz needs a frequency", file, line_number);
          dco_jitter_mhz       = value;
          dco_jitter_mhz_given = 1'b1;
        end
        "dco_jitter_exponent": begin
          dco_jitter_exponent       = value;
          dco_jitter_exponent_given = 1'b1;
        end
        default: $fatal(1, "params: %s line %0d: unknown entry %s", file, line_number, name);
      endcase
    end
    $fclose(fd);

    // every entry that the model reads must be there
    missing = 0;
    for (int band = 0; band < 8; band++)
      if (!dco_point_given[band][0] || !dco_point_given[band][511]) begin
        $display("params: dco_mhz of band %0d needs codes 0 and 511", band);
        missing++;
      end
    for (int n = 8; n <= 16; n++)
      if (!divider_given[n]) begin
        $display("params: no divider_delay_ps for N = %0d", n);
        missing++;
      end
    for (int keeper = 0; keeper < 16; keeper++)
      for (int level = 1; level <= 3; level++)
        if (!pd_threshold_given[keeper][level]) begin
          $display("params: no pd_threshold_ps for keeper %0d level %0d", keeper, level);
          missing++;
        end
    offsets = 0;
    for (int keeper = 0; keeper < 16; keeper++) offsets += int'(pd_offset_given[keeper]);
    if (offsets == 0)      begin $display("params: no pd_offset_ps");  missing++; end
    if (!dco_settle_given) begin $display("params: no dco_settle_ns"); missing++; end
    if (!ref_jitter_given) begin $display("params: no ref_jitter_ps"); missing++; end
    if (!dco_jitter_given) begin $display("params: no dco_jitter_ps"); missing++; end
    if (dco_jitter_mhz_given != dco_jitter_exponent_given) begin
      $display("params: dco_jitter_mhz and dco_jitter_exponent go together");
      missing++;
    end
    if (missing != 0) $fatal(1, "params: %0d entries missing from %s", missing, file);

    for (int keeper = 0; keeper < 16; keeper++)
      if (!(pd_threshold[keeper][1] < pd_threshold[keeper][2] && pd_threshold[keeper][2] < pd_threshold[keeper][3]))
        $fatal(1, "params: thresholds of keeper %0d do not rise with level", keeper);
  endfunction

  // DCO frequency by linear interpolation in code between the given points of a band
  function automatic real dco_table_mhz(int band, int code);
    int below, above;
    below = code;
    while (!dco_point_given[band][below]) below--;
    above = code;
    while (!dco_point_given[band][above]) above++;
    if (above == below) return dco_point_mhz[band][below];
    return dco_point_mhz[band][below]
           + (dco_point_mhz[band][above] - dco_point_mhz[band][below]) * real'(code - below) / real'(above - below);
  endfunction

  // detector offset at a keeper code: linear between the given codes, held beyond them
  function automatic real pd_offset_at(int keeper);
    int below, above;
    below = keeper;
    while (below >= 0 && !pd_offset_given[below]) below--;
    above = keeper;
    while (above <= 15 && !pd_offset_given[above]) above++;
    if (below < 0) return pd_offset[above];
    if (above > 15 || above == below) return pd_offset[below];
    return pd_offset[below] + (pd_offset[above] - pd_offset[below]) * real'(keeper - below) / real'(above - below);
  endfunction

  // white period jitter at a DCO frequency
  function automatic real dco_jitter_at(real frequency_mhz);
    if (!dco_jitter_mhz_given) return dco_jitter;
    return dco_jitter * $pow(dco_jitter_mhz / frequency_mhz, dco_jitter_exponent);
  endfunction

  // seeded normal deviate (Box-Muller)
  function automatic real normal(inout int seed);
    real u1, u2;
    u1 = (real'($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = (real'($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

endpackage
