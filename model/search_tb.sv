// Runs the offset search of cal_ctrl around the loop model once for each drawn set of offsets and reset states.

`timescale 1ns/1ps

module search_tb;

  localparam real TCYC = 390.625;
  localparam int  LONGEST = 120;        // edges from the release to CAL_DONE

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dout;
  logic       cal, half, int_rst, cal_done;
  logic [4:0] trim;

  cal_ctrl controller (
    .clk, .rst_n, .load(1'b0), .trim_in(5'b00000), .meas(1'b0), .dout,
    .cal, .half, .int_rst, .trim, .cal_done
  );

  always #(TCYC / 2) clk = ~clk;

  // LOOP MODEL
  // The draw's ota1 offset is the model's own, and the trim DAC enters as an
  // offset of integrator 1 of half_step_mv for each half step.
  real vos_trim = 0.0;
  real int1_out, int2_out;
  real half_step_mv = 0.7;

  modulator loop (
    .clk, .int_rst, .cal, .use_bit(1'b0), .bit_in(1'b0), .vin(0.0), .vos_trim,
    .dout, .int1_out, .int2_out
  );

  always @(trim, half, half_step_mv)
    vos_trim = -1.0e-3 * half_step_mv * (2.0 * trim - 31.0 - half);

  function automatic real residual_mv(real offset_mv, int code);
    return offset_mv - half_step_mv * (2.0 * code - 31.0);
  endfunction

  function automatic real magnitude(real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic int nearest_code(real offset_mv);
    int best = 0;
    for (int code = 1; code < 32; code++)
      if (magnitude(residual_mv(offset_mv, code)) < magnitude(residual_mv(offset_mv, best))) best = code;
    return best;
  endfunction

  // RUN
  string params, draws, out, line;
  integer seed, draw_file, out_file, count, index, edges;
  real ota1_mv, step_mv, int1_reset_mv, int2_reset_mv, ota2_mv, comparator_mv;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "search_tb: no +params=FILE");
    if (!$value$plusargs("draws=%s", draws)) $fatal(1, "search_tb: no +draws=FILE");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "search_tb: no +out=FILE");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    loop.read_parameters(params);
    loop.set_seed(seed);

    draw_file = $fopen(draws, "r");
    if (draw_file == 0) $fatal(1, "search_tb: cannot open %s", draws);
    out_file = $fopen(out, "w");
    if (out_file == 0) $fatal(1, "search_tb: cannot write %s", out);
    $fdisplay(out_file, "draw code nearest residual_mv");

    // Draws as index ota1 step int1_reset int2_reset ota2 comparator, in mV
    while ($fgets(line, draw_file) > 0) begin
      if (line.len() < 2 || line[0] == "#" || line[0] == "d") continue;
      count = $sscanf(line, "%d %f %f %f %f %f %f", index, ota1_mv, step_mv,
                      int1_reset_mv, int2_reset_mv, ota2_mv, comparator_mv);
      if (count != 7) $fatal(1, "search_tb: draw line is not seven numbers: %s", line);
      if (step_mv <= 0.0) $fatal(1, "search_tb: draw %0d has a trim step of %f mV", index, step_mv);

      // The search starts from reset, so nothing of the draw before is left
      rst_n = 1'b0;
      half_step_mv = step_mv / 2.0;
      loop.set_errors(1.0e-3 * ota1_mv, 1.0e-3 * ota2_mv, 1.0e-3 * comparator_mv,
                      1.0e-3 * int1_reset_mv, 1.0e-3 * int2_reset_mv);
      repeat (2) @(posedge clk);
      #100 rst_n = 1'b1;
      edges = 0;
      while (cal_done !== 1'b1 && edges < LONGEST) begin
        @(posedge clk);
        #2 edges++;
      end
      if (cal_done !== 1'b1 || $isunknown(trim))
        $fatal(1, "search_tb: draw %0d: no final code after %0d edges", index, edges);
      $fdisplay(out_file, "%0d %0d %0d %.6f", index, trim, nearest_code(ota1_mv),
                residual_mv(ota1_mv, trim));
    end

    $fclose(draw_file);
    $fclose(out_file);
    $finish;
  end

endmodule
