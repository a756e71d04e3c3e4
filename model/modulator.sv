// Real-number model of the second-order loop, two int_step integrators around a 1-bit quantizer.

`timescale 1ns/1ps

module modulator (
  input  logic clk,
  input  logic int_rst,
  input  logic cal,
  input  logic use_bit,
  input  logic bit_in,
  input  real  vin,
  input  real  vos_trim,
  output logic dout,
  output real  int1_out,
  output real  int2_out
);

  // PARAMETERS
  localparam integer REQUIRED = 28;
  localparam integer NAMES = 33;
  localparam real SWING_REFERENCE = 0.55;   // output swing of ota1_a0_swing (V)

  real value [0:NAMES-1];
  bit  seen [0:NAMES-1];
  bit  loaded = 1'b0;
  string corner = "";

  real ota1_gm, ota1_i0, ota1_a0, ota1_cc, ota1_cpin, ota1_cpout, ota1_vos, ota1_von;
  real ota2_gm, ota2_i0, ota2_a0, ota2_cc, ota2_cpin, ota2_cpout, ota2_vos, ota2_von;
  real ota1_a0_swing;
  bit  gain_falls = 1'b0;
  real ota1_swing, ota2_swing;
  real int1_reset_state, int2_reset_state;   // left after a reset, differential
  real comparator_vos;                       // input at which the decision flips
  real cs1, ci1, cs2, cd2, ci2, ccomp;
  real vref, fs, t_usable1, t_usable2;
  real noise1_rms, noise2_rms;
  integer noise_seed = 1;

  function automatic string parameter_name(input integer index);
    case (index)
      0: return "ota1_gm";     1: return "ota1_i0";     2: return "ota1_a0";
      3: return "ota1_cc";     4: return "ota1_cpin";   5: return "ota1_cpout";
      6: return "ota1_vos";
      7: return "ota2_gm";     8: return "ota2_i0";     9: return "ota2_a0";
      10: return "ota2_cc";    11: return "ota2_cpin";  12: return "ota2_cpout";
      13: return "ota2_vos";
      14: return "cs1";        15: return "ci1";        16: return "cs2";
      17: return "cd2";        18: return "ci2";        19: return "ccomp";
      20: return "vref";       21: return "fs";         22: return "t_usable1";
      23: return "t_usable2";  24: return "noise1_rms"; 25: return "noise2_rms";
      26: return "ota1_swing"; 27: return "ota2_swing";
      28: return "ota1_a0_swing";
      29: return "temp_c";
      30: return "int1_reset_state";  31: return "int2_reset_state";
      32: return "comparator_vos";
      default: return "";
    endcase
  endfunction

  function automatic string trimmed(input string text);
    integer first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t"
                             || text[first] == "\n" || text[first] == 8'd13))
      first = first + 1;
    while (last >= first && (text[last] == " " || text[last] == "\t"
                             || text[last] == "\n" || text[last] == 8'd13))
      last = last - 1;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  // A decimal number with an optional exponent, and nothing after it
  function automatic bit is_number(input string text);
    integer k, digits, exponent_digits;
    byte c;
    k = 0;
    digits = 0;
    exponent_digits = 0;
    if (text.len() == 0) return 1'b0;
    if (text[0] == "+" || text[0] == "-") k = 1;
    while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin
      digits = digits + 1;
      k = k + 1;
    end
    if (k < text.len() && text[k] == ".") begin
      k = k + 1;
      while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin
        digits = digits + 1;
        k = k + 1;
      end
    end
    if (digits == 0) return 1'b0;
    if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
      k = k + 1;
      if (k < text.len() && (text[k] == "+" || text[k] == "-")) k = k + 1;
      while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin
        exponent_digits = exponent_digits + 1;
        k = k + 1;
      end
      if (exponent_digits == 0) return 1'b0;
    end
    return k == text.len();
  endfunction

  function automatic integer index_of(input string name);
    integer k;
    for (k = 0; k < NAMES; k = k + 1)
      if (parameter_name(k) == name) return k;
    return -1;
  endfunction

  function automatic real lookup(input string name);
    if (index_of(name) < 0) $fatal(1, "modulator: no parameter %s", name);
    return value[index_of(name)];
  endfunction

  // A parameter that a file may leave out
  function automatic real optional(input string name, input real default_value);
    return seen[index_of(name)] ? lookup(name) : default_value;
  endfunction

  task automatic read_parameters(input string path);
    integer file, line_number, split, k, index;
    string line, name, text;

    for (k = 0; k < NAMES; k = k + 1) seen[k] = 1'b0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "modulator: cannot open parameter file %s", path);

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number = line_number + 1;
      for (k = 0; k < line.len(); k = k + 1)
        if (line[k] == "#") begin
          if (k == 0) line = "";
          else line = line.substr(0, k - 1);
          break;
        end
      line = trimmed(line);
      if (line.len() == 0) continue;

      split = -1;
      for (k = 0; k < line.len(); k = k + 1)
        if (line[k] == "=") begin
          split = k;
          break;
        end
      if (split < 1 || split == line.len() - 1)
        $fatal(1, "modulator: %s line %0d is not name = value: %s", path, line_number, line);
      name = trimmed(line.substr(0, split - 1));
      text = trimmed(line.substr(split + 1, line.len() - 1));

      if (name == "corner") begin
        corner = text;
        continue;
      end
      index = index_of(name);
      if (index < 0)
        $fatal(1, "modulator: %s line %0d: unknown parameter %s", path, line_number, name);
      if (seen[index])
        $fatal(1, "modulator: %s line %0d: %s given twice", path, line_number, name);
      if (!is_number(text))
        $fatal(1, "modulator: %s line %0d: %s is not a number: %s", path, line_number, name, text);
      value[index] = text.atoreal();
      seen[index] = 1'b1;
    end
    $fclose(file);

    for (k = 0; k < REQUIRED; k = k + 1)
      if (!seen[k]) $fatal(1, "modulator: %s lacks %s", path, parameter_name(k));

    ota1_gm = lookup("ota1_gm");      ota2_gm = lookup("ota2_gm");
    ota1_i0 = lookup("ota1_i0");      ota2_i0 = lookup("ota2_i0");
    ota1_a0 = lookup("ota1_a0");      ota2_a0 = lookup("ota2_a0");
    ota1_cc = lookup("ota1_cc");      ota2_cc = lookup("ota2_cc");
    ota1_cpin = lookup("ota1_cpin");  ota2_cpin = lookup("ota2_cpin");
    ota1_cpout = lookup("ota1_cpout"); ota2_cpout = lookup("ota2_cpout");
    ota1_vos = lookup("ota1_vos");    ota2_vos = lookup("ota2_vos");
    cs1 = lookup("cs1");  ci1 = lookup("ci1");
    cs2 = lookup("cs2");  cd2 = lookup("cd2");  ci2 = lookup("ci2");
    ccomp = lookup("ccomp");
    vref = lookup("vref");
    fs = lookup("fs");
    t_usable1 = lookup("t_usable1");
    t_usable2 = lookup("t_usable2");
    noise1_rms = lookup("noise1_rms");
    noise2_rms = lookup("noise2_rms");
    ota1_swing = lookup("ota1_swing");
    ota2_swing = lookup("ota2_swing");
    gain_falls = seen[index_of("ota1_a0_swing")];
    ota1_a0_swing = optional("ota1_a0_swing", ota1_a0);
    int1_reset_state = optional("int1_reset_state", 0.0);
    int2_reset_state = optional("int2_reset_state", 0.0);
    comparator_vos = optional("comparator_vos", 0.0);

    if (!(ota1_gm > 0.0 && ota1_i0 > 0.0 && ota1_a0 > 1.0 && ota1_cc > 0.0
          && ota2_gm > 0.0 && ota2_i0 > 0.0 && ota2_a0 > 1.0 && ota2_cc > 0.0
          && ota1_a0_swing > 1.0))
      $fatal(1, "modulator: %s: gm, i0 and cc must be positive and a0 above 1", path);
    if (!(cs1 > 0.0 && ci1 > 0.0 && cs2 > 0.0 && cd2 > 0.0 && ci2 > 0.0 && ccomp > 0.0
          && ota1_cpin >= 0.0 && ota1_cpout >= 0.0 && ota2_cpin >= 0.0 && ota2_cpout >= 0.0))
      $fatal(1, "modulator: %s: capacitors must be positive and parasitics not negative", path);
    if (!(vref > 0.0 && fs > 0.0 && t_usable1 > 0.0 && t_usable2 > 0.0
          && t_usable1 + t_usable2 <= 1.0 / fs))
      $fatal(1, "modulator: %s: vref, fs and the usable times must be positive, within a cycle", path);
    if (!(noise1_rms >= 0.0 && noise2_rms >= 0.0))
      $fatal(1, "modulator: %s: noise must not be negative", path);
    if (!(ota1_swing > 0.0 && ota2_swing > 0.0))
      $fatal(1, "modulator: %s: the output swings must be positive", path);

    // Eq. 3 of *Sigma-delta modulator modeling analysis and design*, Section 2
    ota1_von = ota1_i0 / ota1_gm;
    ota2_von = ota2_i0 / ota2_gm;
    loaded = 1'b1;
  endtask

  task automatic set_seed(input integer seed);
    noise_seed = seed;
  endtask

  // Offsets and reset states of one draw, in place of the parameter file's (V)
  task automatic set_errors(input real ota1_offset, input real ota2_offset, input real comparator_offset,
                            input real int1_reset, input real int2_reset);
    ota1_vos = ota1_offset;
    ota2_vos = ota2_offset;
    comparator_vos = comparator_offset;
    int1_reset_state = int1_reset;
    int2_reset_state = int2_reset;
  endtask

  // GAIN AGAINST SWING
  // The gain in dB falls with the square of the output swing, from a0 at rest
  // to a0_swing at 0.55 V, and keeps that curve beyond it.
  function automatic real ota1_gain(input real vo);
    real ratio;
    if (!gain_falls) return ota1_a0;
    ratio = (vo / SWING_REFERENCE) * (vo / SWING_REFERENCE);
    return ota1_a0 * $exp(ratio * $ln(ota1_a0_swing / ota1_a0));
  endfunction

  function automatic real gaussian(input real rms);
    if (rms == 0.0) return 0.0;
    return rms * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // INTEGRATORS
  // Each int_step is evaluated once a cycle, at the start of phase 2: it
  // integrates (phase 2, t_usable2) and then holds while the next stage
  // samples it (phase 1 of the next cycle, t_usable1). Integrator 1's load in
  // phase 1 is Cs2. Integrator 2 carries Cs2 and Cd2 as one input capacitor
  // with the charge-weighted input, and its load is the comparator.
  real a0_1, vos_1, vin_1, vdac_1, vo_previous_1, va_previous_1;
  real va0_integrate_1, va_integrate_1, vo_integrate_1, va0_sample_1, va_sample_1, vo_sample_1;
  logic slew_integrate_1, slew_sample_1;

  real cs_2, vin_2, vdac_2, vo_previous_2, va_previous_2;
  real va0_integrate_2, va_integrate_2, vo_integrate_2, va0_sample_2, va_sample_2, vo_sample_2;
  logic slew_integrate_2, slew_sample_2;

  int_step integrator1 (
    .gm(ota1_gm), .i0(ota1_i0), .von(ota1_von), .a0(a0_1), .cc(ota1_cc),
    .cpin(ota1_cpin), .cpout(ota1_cpout), .cs1(cs1), .ci1(ci1), .cs2(cs2),
    .t_usable(t_usable2), .t_sample(t_usable1), .vos(vos_1), .swing(ota1_swing),
    .vin(vin_1), .vdac(vdac_1), .vo_previous(vo_previous_1), .va_previous(va_previous_1),
    .va0_integrate(va0_integrate_1), .va_integrate(va_integrate_1),
    .vo_integrate(vo_integrate_1), .slew_integrate(slew_integrate_1),
    .va0_sample(va0_sample_1), .va_sample(va_sample_1),
    .vo_sample(vo_sample_1), .slew_sample(slew_sample_1));

  int_step integrator2 (
    .gm(ota2_gm), .i0(ota2_i0), .von(ota2_von), .a0(ota2_a0), .cc(ota2_cc),
    .cpin(ota2_cpin), .cpout(ota2_cpout), .cs1(cs_2), .ci1(ci2), .cs2(ccomp),
    .t_usable(t_usable2), .t_sample(t_usable1), .vos(ota2_vos), .swing(ota2_swing),
    .vin(vin_2), .vdac(vdac_2), .vo_previous(vo_previous_2), .va_previous(va_previous_2),
    .va0_integrate(va0_integrate_2), .va_integrate(va_integrate_2),
    .vo_integrate(vo_integrate_2), .slew_integrate(slew_integrate_2),
    .va0_sample(va0_sample_2), .va_sample(va_sample_2),
    .vo_sample(vo_sample_2), .slew_sample(slew_sample_2));

  // LOOP STATE
  logic dac_bit = 1'b1;     // bit that drives phase 2
  logic resetting = 1'b0;   // INT_RST was high when phase 2 opened
  logic started = 1'b0;     // the integrators have run one phase 2

  initial begin
    dout = 1'b1;
    int1_out = 0.0;
    int2_out = 0.0;
    a0_1 = 1.0e6;
    vos_1 = 0.0;
    vin_1 = 0.0;
    vdac_1 = 0.0;
    vo_previous_1 = 0.0;
    va_previous_1 = 0.0;
    cs_2 = 1.0;
    vin_2 = 0.0;
    vdac_2 = 0.0;
    vo_previous_2 = 0.0;
    va_previous_2 = 0.0;
  end

  // PHASE 1 OPENS
  // The comparator decides on integrator 2 as phase 2 left it, and the
  // integrators show their phase-2 outputs.
  always @(posedge clk) begin
    real held_1, held_2;
    if (!loaded) $fatal(1, "modulator: clock started before read_parameters");
    held_1 = (started && !resetting) ? vo_integrate_1 : 0.0;
    held_2 = (started && !resetting) ? vo_integrate_2 : 0.0;
    int1_out <= held_1;
    int2_out <= held_2;
    dout <= (held_2 >= comparator_vos);
    dac_bit <= use_bit ? bit_in : (held_2 >= comparator_vos);
  end

  // PHASE 2 OPENS
  // The states at the end of phase 1 become the starting points, the input
  // is held and the DAC follows the decided bit. CAL shorts the input, takes
  // the DAC off both integrators and parks Cd2, so integrator 2 integrates
  // through Cs2 alone. On the release of a reset each integrator starts from
  // its reset state, the charge that the reset leaves on its Ci.
  always @(negedge clk) begin
    real state_1, node_1, state_2, node_2, level;
    if (!loaded) $fatal(1, "modulator: clock started before read_parameters");

    if (int_rst || !started) begin
      state_1 = 0.0;  node_1 = 0.0;
      state_2 = 0.0;  node_2 = 0.0;
    end else if (resetting) begin
      state_1 = vo_sample_1 + int1_reset_state;  node_1 = va_sample_1;
      state_2 = vo_sample_2 + int2_reset_state;  node_2 = va_sample_2;
    end else begin
      state_1 = vo_sample_1;  node_1 = va_sample_1;
      state_2 = vo_sample_2;  node_2 = va_sample_2;
    end
    int1_out <= state_1;
    int2_out <= state_2;

    level = dac_bit ? vref : -vref;
    a0_1 = ota1_gain(state_1);
    vos_1 = ota1_vos + vos_trim;
    vo_previous_1 = state_1;
    va_previous_1 = node_1;
    vo_previous_2 = state_2;
    va_previous_2 = node_2;

    if (int_rst) begin
      vin_1 = 0.0;
      vdac_1 = 0.0;
      cs_2 = cs2 + cd2;
      vin_2 = 0.0;
      vdac_2 = 0.0;
    end else if (cal) begin
      vin_1 = gaussian(noise1_rms);
      vdac_1 = 0.0;
      cs_2 = cs2;
      vin_2 = state_1 + gaussian(noise2_rms);
      vdac_2 = 0.0;
    end else begin
      vin_1 = vin + gaussian(noise1_rms);
      vdac_1 = level;
      cs_2 = cs2 + cd2;
      vin_2 = cs2 * (state_1 + gaussian(noise2_rms)) / cs_2;
      vdac_2 = cd2 * level / cs_2;
    end
    resetting <= int_rst;
    started <= 1'b1;
  end

endmodule
