// Runs the loop model for a set number of cycles on a tone or on a recorded drive, and writes its bits and integrator states.

`timescale 1ns/1ps

module modulator_tb;

  logic clk = 1'b0;
  logic int_rst = 1'b0;
  logic cal = 1'b0;
  logic use_bit = 1'b0;
  logic bit_in = 1'b0;
  real vin = 0.0;
  real vos_trim = 0.0;
  logic dout;
  real int1_out, int2_out;

  modulator dut (
    .clk(clk), .int_rst(int_rst), .cal(cal), .use_bit(use_bit), .bit_in(bit_in),
    .vin(vin), .vos_trim(vos_trim), .dout(dout), .int1_out(int1_out), .int2_out(int2_out));

  string params, out, drive;
  integer cycles, tone_bin, seed;
  real level_dbfs, amplitude, dc, period, after_phase1;
  integer drive_file, bits_file, int1_file, int2_file;
  integer k, count, drive_bit;
  real drive_vin;
  string line, rest;

  // Inputs of one cycle, set in phase 2 of the cycle before
  task automatic next_input(input integer cycle);
    if (drive_file != 0) begin
      if ($fgets(line, drive_file) <= 0)
        $fatal(1, "modulator_tb: drive file ends before cycle %0d", cycle);
      rest = "";
      count = $sscanf(line, "%f %d %s", drive_vin, drive_bit, rest);
      if (count != 2 || (drive_bit != 0 && drive_bit != 1))
        $fatal(1, "modulator_tb: drive line %0d is not 'vin dout': %s", cycle + 1, line);
      vin = drive_vin;
      bit_in = drive_bit[0];
    end else begin
      vin = dc + amplitude * $sin(2.0 * 3.14159265358979323846 * tone_bin * cycle / cycles);
    end
  endtask

  task automatic write_bit(input integer cycle);
    if (dout !== 1'b0 && dout !== 1'b1) $fatal(1, "modulator_tb: unknown bit in cycle %0d", cycle);
    $fdisplay(bits_file, "%0d", dout);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "modulator_tb: no +params");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "modulator_tb: no +out");
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "modulator_tb: no +cycles");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    dut.read_parameters(params);
    dut.set_seed(seed);
    period = 1.0e9 / dut.fs;

    drive_file = 0;
    if ($value$plusargs("drive=%s", drive)) begin
      drive_file = $fopen(drive, "r");
      if (drive_file == 0) $fatal(1, "modulator_tb: cannot open %s", drive);
      use_bit = 1'b1;
    end else begin
      amplitude = 0.0;
      tone_bin = 0;
      if ($value$plusargs("level=%f", level_dbfs)) begin
        if (!$value$plusargs("bin=%d", tone_bin)) $fatal(1, "modulator_tb: no +bin");
        amplitude = dut.vref * 10.0 ** (level_dbfs / 20.0);
      end
      if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
    end

    bits_file = $fopen({out, "/bits.txt"}, "w");
    int1_file = $fopen({out, "/int1.txt"}, "w");
    int2_file = $fopen({out, "/int2.txt"}, "w");
    if (bits_file == 0 || int1_file == 0 || int2_file == 0) $fatal(1, "modulator_tb: cannot write in %s", out);

    // CYCLES
    // A cycle opens on the rising edge. The bit is read just after it, the
    // phase-1 state just after the falling edge and the phase-2 state just
    // after the next rising edge.
    next_input(0);
    #(period / 4.0);
    clk = 1'b1;
    #1;
    write_bit(0);
    for (k = 0; k < cycles; k = k + 1) begin
      #(period / 2.0 - 1.0);
      clk = 1'b0;
      #1;
      after_phase1 = int1_out;
      #(period / 4.0 - 1.0);
      if (k + 1 < cycles) next_input(k + 1);
      #(period / 4.0);
      clk = 1'b1;
      #1;
      if (int1_out != int1_out || after_phase1 != after_phase1)
        $fatal(1, "modulator_tb: integrator 1 is not a number in cycle %0d", k);
      $fdisplay(int1_file, "%0d %.9e %.9e", k, int1_out, after_phase1);
      $fdisplay(int2_file, "%0d %.9e", k, int2_out);
      if (k + 1 < cycles) write_bit(k + 1);
    end

    $fclose(bits_file);
    $fclose(int1_file);
    $fclose(int2_file);
    if (drive_file != 0) $fclose(drive_file);
    $finish;
  end

endmodule
