`timescale 1ns/1ps

module cal_ctrl_tb;

  localparam real TCYC = 390.625;
  localparam real K_MV = 0.7;           // trim unit, input-referred
  localparam int  CAL_EDGE = 94;        // CAL_DONE edge after release, synchroniser included
  localparam int  LOG_EDGES = 120;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'b1;
  logic       load = 1'b0;
  logic [4:0] trim_in = 5'b00000;
  logic       meas = 1'b0;
  logic       dout = 1'b0;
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

  // PLANT
  // The comparator decides on integrator 2 just after the rising edge and
  // integrator 1 moves on the falling edge, as in the real loop.
  real vos_mv = 0.0;
  real int1 = 0.0, int2 = 0.0, int1_held = 0.0;

  function automatic real equivalent_input(real offset_mv, logic [4:0] code, logic half_step);
    return offset_mv - K_MV * (2.0 * code - 31.0 - half_step);
  endfunction

  always @(posedge clk) begin
    #5;
    dout = int2 > 0.0;
    int1_held = int1;
  end

  always @(negedge clk) begin
    if (int_rst) begin
      int1 = 0.0;
      int2 = 0.0;
    end else if (cal) begin
      int2 = int2 + 0.5 * int1_held;
      int1 = int1 + 0.25 * equivalent_input(vos_mv, trim, half);
    end
  end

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

  task automatic apply_reset();
    @(posedge clk);
    #70 rst_n = 1'b0;
    #1 expect_reset_values("asynchronous reset");
    repeat (3) @(posedge clk);
    checking = 1'b1;
  endtask

  function automatic int first_done();
    for (int n = 1; n <= LOG_EDGES; n++)
      if (log_outputs[n][8]) return n;
    return -1;
  endfunction

  function automatic logic [4:0] nearest_code(real offset_mv);
    logic [4:0] best = 5'd0;
    real residual, best_residual = 1.0e9;
    for (int code = 0; code < 32; code++) begin
      residual = equivalent_input(offset_mv, code[4:0], 1'b0);
      if (residual < 0.0) residual = -residual;
      if (residual < best_residual) begin
        best_residual = residual;
        best = code[4:0];
      end
    end
    return best;
  endfunction

  // SEARCH
  task automatic search_case(real offset_mv);
    logic [4:0] expected;
    int done_edge;
    int trial_start;

    vos_mv = offset_mv;
    load = 1'b0;
    apply_reset();
    release_and_log(100);
    expected = nearest_code(offset_mv);
    done_edge = first_done();
    if (cal_cycles < 0 || done_edge > cal_cycles) cal_cycles = done_edge;

    if (done_edge != CAL_EDGE)
      fail($sformatf("offset %0.2f mV: CAL_DONE on edge %0d, expected %0d", offset_mv, done_edge, CAL_EDGE));
    if (trim !== expected)
      fail($sformatf("offset %0.2f mV: code %0d, nearest is %0d", offset_mv, trim, expected));

    // Schedule of the five trials
    for (int n = 1; n <= 2; n++)
      if (log_outputs[n] !== {1'b0, 1'b1, 1'b1, 1'b0, 5'b10000})
        fail($sformatf("offset %0.2f mV: edge %0d left reset early", offset_mv, n));
    for (int b = 4; b >= 0; b--) begin
      trial_start = 3 + 18 * (4 - b);
      for (int n = trial_start; n < trial_start + 18; n++) begin
        if (log_outputs[n][8] !== 1'b0 || log_outputs[n][6:5] !== 2'b11
            || log_outputs[n][7] !== (n == trial_start)
            || log_outputs[n][b] !== 1'b1
            || (b > 0 && (log_outputs[n][4:0] & ((5'b00001 << b) - 5'd1)) !== 5'd0))
          fail($sformatf("offset %0.2f mV: edge %0d in trial of bit %0d has %b",
                         offset_mv, n, b, log_outputs[n]));
      end
    end
    if (log_outputs[CAL_EDGE - 1] !== {4'b0100, expected})
      fail($sformatf("offset %0.2f mV: final reset cycle has %b", offset_mv, log_outputs[CAL_EDGE - 1]));
    if (log_outputs[CAL_EDGE] !== {4'b1000, expected})
      fail($sformatf("offset %0.2f mV: first normal cycle has %b", offset_mv, log_outputs[CAL_EDGE]));
    $display("offset %6.2f mV: code %2d (nearest %2d), CAL_DONE on edge %0d",
             offset_mv, trim, expected, done_edge);
  endtask

  // LOAD
  task automatic load_case(logic [4:0] code);
    int done_edge;

    vos_mv = 5.0;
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

  task automatic meas_case(real offset_mv);
    logic [4:0] code;
    real drift_mv, residual_mv;

    search_case(offset_mv);
    code = trim;
    residual_mv = equivalent_input(offset_mv, code, 1'b0);

    @(posedge clk);
    meas_edge(1'b1, "monitor", code);

    repeat (16) begin
      @(posedge clk);
      #2;
      if ({int_rst, cal, half, trim, cal_done} !== {1'b0, 1'b1, 1'b0, code, 1'b1})
        fail($sformatf("MEAS: monitor cycle has int_rst %b cal %b half %b", int_rst, cal, half));
    end
    @(negedge clk);
    #1 drift_mv = int1 / (16 * 0.25);
    if (drift_mv - residual_mv > 1e-6 || residual_mv - drift_mv > 1e-6)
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
  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Reset from power-up, before any clock edge
    #5 rst_n = 1'b0;
    #1 expect_reset_values("power-up reset");
    clock_on = 1'b1;
    repeat (2) @(posedge clk);
    #2 expect_reset_values("reset held over clock edges");

    // Both signs, both range ends, beyond the range and next to code boundaries
    search_case(0.05);
    search_case(0.3);
    search_case(-0.3);
    search_case(1.35);
    search_case(1.45);
    search_case(-6.95);
    search_case(-7.05);
    search_case(10.2);
    search_case(-15.5);
    search_case(20.95);
    search_case(21.05);
    search_case(-20.95);
    search_case(-21.05);
    search_case(30.0);
    search_case(-30.0);

    load_case(5'b01011);
    load_case(5'b10100);

    meas_case(3.3);
    meas_case(-4.1);

    // Reset in the middle of a search
    vos_mv = 2.0;
    apply_reset();
    release_and_log(40);
    #100 rst_n = 1'b0;
    checking = 1'b0;
    #1 expect_reset_values("reset during the search");

    $display("cal_cycles = %0d", cal_cycles);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
