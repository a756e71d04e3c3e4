`timescale 1ns/1ps

module cal_ctrl_tb;

  localparam real TCYC = 390.625;
  localparam real K_MV = 0.7;           // trim DAC, input-referred, per half step
  localparam real RANGE_MV = 31.0 * K_MV;
  localparam int  CAL_EDGE = 94;        // CAL_DONE edge after release, synchroniser included
  localparam int  LOG_EDGES = 120;
  localparam int  SEED = 7;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'b1;
  logic       load = 1'b0;
  logic [4:0] trim_in = 5'b00000;
  logic       meas = 1'b0;
  logic       dout;
  logic       cal, half, int_rst, cal_done;
  logic [4:0] trim;

  int failures = 0;
  int unknown_outputs = 0;
  int cal_cycles = -1;

  cal_ctrl dut (
    .clk, .rst_n, .load, .trim_in, .meas, .dout,
    .cal, .half, .int_rst, .trim, .cal_done
  );

  always begin
    #(TCYC / 2);
    if (clock_on) clk = ~clk;
  end

  // LOOP MODEL
  // The offset under test replaces the parameter file's own ota1 offset, and
  // the trim DAC enters as an offset of integrator 1, so the model's first
  // OTA carries exactly equivalent_input() (mV).
  real   vin = 0.0;
  real   vos_trim = 0.0;
  real   int1_out, int2_out;
  real   offset_mv = 0.0;
  real   file_offset_mv = 0.0;
  real   a1 = 0.25;
  string params;

  modulator loop (
    .clk, .int_rst, .cal, .use_bit(1'b0), .bit_in(1'b0), .vin, .vos_trim,
    .dout, .int1_out, .int2_out
  );

  function automatic real equivalent_input(real offset, logic [4:0] code, logic half_step);
    return offset - K_MV * (2.0 * code - 31.0 - half_step);
  endfunction

  always @(offset_mv, file_offset_mv, trim, half)
    vos_trim = 1.0e-3 * (equivalent_input(offset_mv, trim, half) - file_offset_mv);

  // CHECKS
  task automatic fail(string what);
    failures++;
    $display("FAIL at %0t: %s", $time, what);
  endtask

  function automatic int unknown_bits();
    logic [8:0] outputs;
    int count = 0;
    outputs = {cal, half, int_rst, cal_done, trim};
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic expect_reset_values(string when);
    if (unknown_bits() != 0) begin
      unknown_outputs += unknown_bits();
      fail($sformatf("%s: unknown output %b %b %b %b %b", when, cal, half, int_rst, cal_done, trim));
    end else if (!(int_rst === 1'b1 && cal === 1'b1 && half === 1'b0
                   && trim === 5'b10000 && cal_done === 1'b0))
      fail($sformatf("%s: outputs cal %b half %b int_rst %b trim %b cal_done %b, not the reset values",
                     when, cal, half, int_rst, trim, cal_done));
  endtask

  // Every edge once out of reset: no unknown output, and CAL, HALF and TRIM
  // move only into a cycle that holds the integrators in reset.
  logic       checking = 1'b0;
  logic [6:0] last_controls;
  always @(posedge clk) begin
    #2;
    if (checking) begin
      if (unknown_bits() != 0) begin
        unknown_outputs += unknown_bits();
        fail("unknown output after reset");
      end
      if ({cal, half, trim} !== last_controls && int_rst !== 1'b1)
        fail($sformatf("CAL, HALF or TRIM changed with INT_RST low (%b to %b)",
                       last_controls, {cal, half, trim}));
    end
    last_controls = {cal, half, trim};
  end

  // Outputs after each edge since the release, edge 1 being the first
  logic [8:0] log_outputs [1:LOG_EDGES];   // cal_done int_rst cal half trim
  int         edge_count;

  task automatic release_and_log(int edges);
    for (int n = 1; n <= LOG_EDGES; n++) log_outputs[n] = 'x;
    edge_count = 0;
    @(posedge clk);
    #100 rst_n = 1'b1;
    repeat (edges) begin
      @(posedge clk);
      #2;
      edge_count++;
      if (edge_count <= LOG_EDGES)
        log_outputs[edge_count] = {cal_done, int_rst, cal, half, trim};
    end
  endtask

  // RST_N falls at a given time after an edge, and the outputs must take their
  // reset values at once and keep them over clock edges.
  task automatic apply_reset(real delay = 70.0);
    @(posedge clk);
    #(delay) rst_n = 1'b0;
    #1 expect_reset_values($sformatf("RST_N falling %0.0f ns after an edge", delay));
    repeat (3) @(posedge clk);
    #2 expect_reset_values("RST_N held low over clock edges");
    checking = 1'b1;
  endtask

  function automatic int first_done();
    for (int n = 1; n <= LOG_EDGES; n++)
      if (log_outputs[n][8] === 1'b1) return n;
    return -1;
  endfunction

  function automatic logic [4:0] nearest_code(real offset);
    logic [4:0] best = 5'd0;
    real residual, best_residual = 1.0e9;
    for (int code = 0; code < 32; code++) begin
      residual = equivalent_input(offset, code[4:0], 1'b0);
      if (residual < 0.0) residual = -residual;
      if (residual < best_residual) begin
        best_residual = residual;
        best = code[4:0];
      end
    end
    return best;
  endfunction

  // SEARCH
  // Inside the trim range the model's finite gain, second-OTA offset and noise
  // may move the decision by one code. Beyond it the code must be pinned.
  task automatic search_case(real offset, real reset_delay = 70.0);
    logic [4:0] expected;
    int done_edge;
    int trial_start;
    int distance;

    offset_mv = offset;
    load = 1'b0;
    apply_reset(reset_delay);
    release_and_log(100);
    expected = nearest_code(offset);
    done_edge = first_done();
    if (cal_cycles < 0 || done_edge < 0 || done_edge > cal_cycles)
      cal_cycles = (done_edge < 0) ? 999 : done_edge;

    if (done_edge != CAL_EDGE)
      fail($sformatf("offset %0.2f mV: CAL_DONE on edge %0d, expected %0d", offset, done_edge, CAL_EDGE));
    distance = int'(trim) - int'(expected);
    if ($isunknown(trim))
      fail($sformatf("offset %0.2f mV: code %b", offset, trim));
    else if (offset > RANGE_MV || offset < -RANGE_MV) begin
      if (trim !== expected)
        fail($sformatf("offset %0.2f mV: code %0d beyond the range, expected %0d", offset, trim, expected));
    end else if (distance > 1 || distance < -1)
      fail($sformatf("offset %0.2f mV: code %0d, nearest is %0d", offset, trim, expected));

    // Schedule of the five trials
    for (int n = 1; n <= 2; n++)
      if (log_outputs[n] !== {1'b0, 1'b1, 1'b1, 1'b0, 5'b10000})
        fail($sformatf("offset %0.2f mV: edge %0d left reset early", offset, n));
    for (int b = 4; b >= 0; b--) begin
      trial_start = 3 + 18 * (4 - b);
      for (int n = trial_start; n < trial_start + 18; n++) begin
        if (log_outputs[n][8] !== 1'b0 || log_outputs[n][6:5] !== 2'b11
            || log_outputs[n][7] !== (n == trial_start)
            || log_outputs[n][b] !== 1'b1
            || (b > 0 && (log_outputs[n][4:0] & ((5'b00001 << b) - 5'd1)) !== 5'd0))
          fail($sformatf("offset %0.2f mV: edge %0d in trial of bit %0d has %b",
                         offset, n, b, log_outputs[n]));
      end
    end
    if (log_outputs[CAL_EDGE - 1] !== {4'b0100, trim})
      fail($sformatf("offset %0.2f mV: final reset cycle has %b", offset, log_outputs[CAL_EDGE - 1]));
    if (log_outputs[CAL_EDGE] !== {4'b1000, trim})
      fail($sformatf("offset %0.2f mV: first normal cycle has %b", offset, log_outputs[CAL_EDGE]));
    $display("offset %6.2f mV: code %2d (nearest %2d), residual %5.2f mV, CAL_DONE on edge %0d",
             offset, trim, expected, equivalent_input(offset, trim, 1'b0), done_edge);
  endtask

  // RESET DURING THE SEARCH
  // The search is cut after a number of edges, at both clock levels, and
  // must then run again from the top bit.
  task automatic interrupted_case(real offset, int edges, real reset_delay);
    offset_mv = offset;
    load = 1'b0;
    apply_reset();
    release_and_log(edges);
    if (cal_done !== 1'b0 || cal !== 1'b1)
      fail($sformatf("interrupted search: not searching on edge %0d", edges));
    $display("search cut on edge %0d, %0.0f ns after it", edges, reset_delay);
    search_case(offset, reset_delay);
  endtask

  // LOAD
  task automatic load_case(logic [4:0] code);
    int done_edge;

    offset_mv = 5.0;
    load = 1'b1;
    trim_in = code;
    apply_reset();
    release_and_log(20);
    done_edge = first_done();
    if (done_edge != 4)
      fail($sformatf("load %b: CAL_DONE on edge %0d, expected 4", code, done_edge));
    if (log_outputs[3] !== {1'b0, 1'b1, 1'b0, 1'b0, code})
      fail($sformatf("load %b: loading cycle has %b", code, log_outputs[3]));
    for (int n = 4; n <= 20; n++)
      if (log_outputs[n] !== {1'b1, 1'b0, 1'b0, 1'b0, code})
        fail($sformatf("load %b: edge %0d has %b", code, n, log_outputs[n]));
    $display("load %b: code %b, CAL_DONE on edge %0d", code, trim, done_edge);
    load = 1'b0;
  endtask

  // MEAS
  // MEAS changes mid-cycle; the reset that follows must come on the third edge, with CAL
  // equal to the new MEAS level, HALF low and the final code.
  task automatic meas_edge(logic level, string name, logic [4:0] code);
    int latency;

    #150 meas = level;
    latency = 0;
    do begin
      @(posedge clk);
      #2 latency++;
    end while (int_rst !== 1'b1 && latency < 10);
    if (latency != 3)
      fail($sformatf("MEAS: %s reset on edge %0d after MEAS went %b, expected 3", name, latency, level));
    if ({cal, half, trim, cal_done} !== {level, 1'b0, code, 1'b1})
      fail($sformatf("MEAS: %s reset cycle has cal %b half %b trim %b", name, cal, half, trim));
  endtask

  // Integrator 1 drifts by a1 times the residual offset each cycle. The
  // drift is read between the first and the last monitor edge, which leaves
  // out the step that the model's reset release adds, and the limit allows
  // four sigma of the parameter file's noise.
  task automatic meas_case(real offset);
    localparam int SPAN = 14;
    logic [4:0] code;
    real drift_mv, residual_mv, first_v, limit_mv;

    search_case(offset);
    code = trim;
    residual_mv = equivalent_input(offset, code, 1'b0);

    @(posedge clk);
    meas_edge(1'b1, "monitor", code);

    for (int n = 1; n <= SPAN + 2; n++) begin
      @(posedge clk);
      #2;
      if ({int_rst, cal, half, trim, cal_done} !== {1'b0, 1'b1, 1'b0, code, 1'b1})
        fail($sformatf("MEAS: monitor cycle has int_rst %b cal %b half %b", int_rst, cal, half));
      if (n == 2) first_v = int1_out;
    end
    drift_mv = 1.0e3 * (int1_out - first_v) / (SPAN * a1);
    limit_mv = 0.02 + 0.02 * (residual_mv < 0.0 ? -residual_mv : residual_mv)
               + 4.0e3 * loop.noise1_rms / $sqrt(SPAN);
    if (drift_mv - residual_mv > limit_mv || residual_mv - drift_mv > limit_mv)
      fail($sformatf("MEAS: drift reads %0.4f mV, residual is %0.4f mV", drift_mv, residual_mv));

    meas_edge(1'b0, "exit", code);
    repeat (5) begin
      @(posedge clk);
      #2;
      if ({int_rst, cal, half, trim, cal_done} !== {1'b0, 1'b0, 1'b0, code, 1'b1})
        fail("MEAS: not back to normal operation");
    end
    $display("meas: residual %0.3f mV, drift reads %0.3f mV", residual_mv, drift_mv);
  endtask

  // RUN
  // +vcd=FILE dumps the controller, for the power figure of the routed netlist.
  string vcd;
  initial begin
    $timeformat(-9, 1, " ns", 0);
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
    end
    if (!$value$plusargs("params=%s", params))
      $fatal(1, "cal_ctrl_tb: no +params=FILE");
    loop.read_parameters(params);
    loop.set_seed(SEED);
    file_offset_mv = 1.0e3 * loop.ota1_vos;
    a1 = loop.cs1 / loop.ci1;

    // Reset from power-up, before any clock edge
    #5 rst_n = 1'b0;
    #1 expect_reset_values("power-up reset");
    clock_on = 1'b1;
    repeat (2) @(posedge clk);
    #2 expect_reset_values("reset held over clock edges");

    // Both signs, inside the range, next to its ends and beyond them
    search_case(0.0);
    search_case(0.4);
    search_case(-1.2);
    search_case(1.45);
    search_case(-6.95);
    search_case(9.0);
    search_case(-13.0);
    search_case(15.5);
    search_case(21.0);
    search_case(-21.05);
    search_case(-25.0);
    search_case(25.0);
    search_case(30.0);
    search_case(-30.0);

    load_case(5'b01011);
    load_case(5'b10100);

    meas_case(3.3);
    meas_case(-4.1);

    interrupted_case(2.0, 12, 70.0);
    interrupted_case(-9.0, 47, 250.0);
    interrupted_case(17.0, 91, 300.0);

    $display("cal_cycles = %0d", cal_cycles);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
